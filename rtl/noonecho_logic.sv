// Training and link logic of one end, for all its lanes.
module noonecho_logic
  import noonecho_pkg::*;
#(parameter int LANES = 8) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         role,
  // REGISTER PORT
  input  logic [7:0]                   reg_address,
  input  logic                         reg_write,
  input  logic [31:0]                  reg_write_data,
  output logic [31:0]                  reg_read_data,
  // TO THE ANALOG LANES
  output logic [LANES-1:0][15:0]       tx_word,
  output logic [LANES-1:0]             idle,
  output logic [LANES-1:0][4:0]        pu, pd,
  output logic [LANES-1:0][4:0]        balance,
  output logic [LANES-1:0]             tap_sign,
  output logic [LANES-1:0][4:0]        tap,
  output logic [LANES-1:0][5:0]        trim_even, trim_odd,
  output logic [LANES-1:0][4:0]        rx_phase,
  output logic [LANES-1:0][4:0]        tx_phase,
  output logic [LANES-1:0]             cal_select_pd,
  input  logic [LANES-1:0]             cal_compare,
  // FROM THE ANALOG LANES
  input  logic [LANES-1:0]             rx_word_clock,
  input  logic [LANES-1:0][15:0]       rx_word,
  // STATUS
  output logic [LANES-1:0]             link_up,
  output logic [LANES-1:0][3:0]        cause
);

  // RESET
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // REGISTERS
  logic                   enable, restart;
  logic [LANES-1:0][8:0]  override_enable;
  logic [LANES-1:0][31:0] override_codes, override_codes2;
  logic [LANES-1:0][31:0] status, codes, codes2, errors;

  registers #(.LANES(LANES)) registers (
    .clk, .rst_n(reset_n),
    .address(reg_address), .write(reg_write), .write_data(reg_write_data), .read_data(reg_read_data),
    .enable, .restart, .override_enable, .override_codes, .override_codes2,
    .status, .codes, .codes2, .errors
  );

  // LANES
  for (genvar l = 0; l < LANES; l++) begin : lane
    logic [15:0]       rx_data;
    logic              rx_valid;
    logic [3:0]        write_seen;
    logic [15:0]       tx_data;
    logic [14:0]       tx_state;
    logic              lock7, lock15, far_good;
    logic [15:0]       far_errors;
    logic              send, count_errors;
    logic [4:0]        state;
    logic              start_cal, start_trim, start_rx_sweep, start_tx_sweep, start_align, start_echo;
    logic              cal_done, cal_fail, trim_done, trim_fail, phase_done, phase_fail;
    logic              align_done, align_fail, beyond_tap, echo_done, echo_fail;
    logic [4:0]        cal_pu, cal_pd, lms_balance, swept_rx_phase, swept_tx_phase;
    logic [5:0]        trimmed_even, trimmed_odd;
    logic signed [5:0] lms_tap, echo_vote;
    logic [15:0]       current, previous;
    logic              force_tap, force_negative;
    logic [7:0]        lag;
    logic              trained_sign;
    logic [4:0]        sweep_balance;
    logic              tx_sweeping;
    logic [4:0]        trained_tap;

    rx_fifo rx_fifo (
      .clk, .rst_n(reset_n), .rx_word_clock(rx_word_clock[l]), .rx_word(rx_word[l]),
      .word(rx_data), .valid(rx_valid), .write_seen
    );

    prbs prbs (
      .clk, .rst_n(reset_n), .role, .tx_data, .tx_state, .rx_data, .rx_valid,
      .count_errors, .lock7, .lock15, .far_good, .far_errors
    );

    impedance_cal impedance_cal (
      .clk, .rst_n(reset_n), .start(start_cal), .compare(cal_compare[l]),
      .pu(cal_pu), .pd(cal_pd), .select_pd(cal_select_pd[l]), .done(cal_done), .fail(cal_fail)
    );

    offset_trim offset_trim (
      .clk, .rst_n(reset_n), .start(start_trim), .rx_data, .rx_valid,
      .trim_even(trimmed_even), .trim_odd(trimmed_odd), .done(trim_done), .fail(trim_fail)
    );

    phase phase (
      .clk, .rst_n(reset_n), .start_rx(start_rx_sweep), .start_tx(start_tx_sweep),
      .rx_valid, .far_good, .echo_vote,
      .rx_phase(swept_rx_phase), .tx_phase(swept_tx_phase), .done(phase_done), .fail(phase_fail)
    );

    alignment alignment (
      .clk, .rst_n(reset_n), .start(start_align), .role, .tx_state, .tx_data, .rx_data, .rx_valid,
      .current, .previous, .force_tap, .force_negative, .lag, .done(align_done), .fail(align_fail), .beyond_tap
    );

    echo_lms echo_lms (
      .clk, .rst_n(reset_n), .start(start_echo), .rx_data, .rx_valid, .current, .previous,
      .balance(lms_balance), .tap(lms_tap), .echo_vote, .done(echo_done), .fail(echo_fail)
    );

    sequencer sequencer (
      .clk, .rst_n(reset_n), .role, .enable, .restart, .rx_valid, .write_seen,
      .lock7, .lock15,
      .cal_done, .cal_fail, .trim_done, .trim_fail, .phase_done, .phase_fail,
      .align_done, .align_fail, .beyond_tap, .echo_done, .echo_fail,
      .start_cal, .start_trim, .start_rx_sweep, .start_tx_sweep, .start_align, .start_echo,
      .tx_sweeping, .send, .link_up(link_up[l]), .state, .cause(cause[l])
    );

    assign count_errors = link_up[l];

    // CODES WITH OVERRIDES
    // The alignment holds the tap at full scale. Idle turns the tap current off in the lane,
    // so the tap code is kept through idle.
    // The transmit sweep classes codes by the sign of the echo of our current bit, which a balance
    // already nulled from an earlier training would leave to the noise, so it runs at mid-scale.
    assign sweep_balance = tx_sweeping ? 5'd16 : lms_balance;
    assign trained_sign  = force_tap ? force_negative : lms_tap < 0;
    assign trained_tap  = force_tap ? 5'd31 : lms_tap < 0 ? 5'(-lms_tap) : 5'(lms_tap);

    assign tx_word[l]   = tx_data;
    assign idle[l]      = override_enable[l][8] ? override_codes[l][24]     : !send;
    assign pu[l]        = override_enable[l][0] ? override_codes[l][4:0]    : cal_pu;
    assign pd[l]        = override_enable[l][1] ? override_codes[l][9:5]    : cal_pd;
    assign balance[l]   = override_enable[l][2] ? override_codes[l][14:10]  : sweep_balance;
    assign tap_sign[l]  = override_enable[l][3] ? override_codes[l][15]     : trained_sign;
    assign tap[l]       = override_enable[l][3] ? override_codes[l][20:16]  : trained_tap;
    assign trim_even[l] = override_enable[l][4] ? override_codes2[l][5:0]   : trimmed_even;
    assign trim_odd[l]  = override_enable[l][5] ? override_codes2[l][13:8]  : trimmed_odd;
    assign rx_phase[l]  = override_enable[l][6] ? override_codes2[l][20:16] : swept_rx_phase;
    assign tx_phase[l]  = override_enable[l][7] ? override_codes2[l][28:24] : swept_tx_phase;

    // STATUS WORDS
    assign status[l] = {17'd0, lock15, lock7, link_up[l], cause[l], 3'd0, state};
    assign codes[l]  = {11'd0, tap[l], tap_sign[l], balance[l], pd[l], pu[l]};
    assign codes2[l] = {3'd0, tx_phase[l], 3'd0, rx_phase[l], 2'd0, trim_odd[l], 2'd0, trim_even[l]};
    assign errors[l] = {lag, 8'd0, far_errors};
  end

endmodule
