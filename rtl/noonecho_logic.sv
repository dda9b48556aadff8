// Training and link logic of one end, one training engine shared by all its lanes.
module noonecho_logic
  import noonecho_pkg::*;
#(parameter int LANES = 8) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         role,             // static strap
  // REGISTER PORT
  input  logic [7:0]                   reg_address,
  input  logic                         reg_write,
  input  logic [31:0]                  reg_write_data,
  output logic [31:0]                  reg_read_data,
  // TO THE ANALOG LANES
  output logic [LANES-1:0][15:0]       tx_word,
  output logic [LANES-1:0]             idle,
  output logic [LANES-1:0][4:0]        pu, pd,
  output logic [LANES-1:0][BALANCE_BITS-1:0] balance,
  output logic [LANES-1:0]             tap_sign,
  output logic [LANES-1:0][4:0]        tap,
  output logic [LANES-1:0][5:0]        trim_even, trim_odd,
  output logic [LANES-1:0][PHASE_BITS-1:0]   rx_phase,
  output logic [LANES-1:0][PHASE_BITS-1:0]   tx_phase,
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
  logic [LANES-1:0]       codes_write, codes2_write, hold_write, hold;
  logic [LANES-1:0][31:0] status, codes, codes2, errors;
  logic [31:0]            engine;
  logic [29:0]            written;

  registers #(.LANES(LANES)) registers (
    .clk, .rst_n(reset_n),
    .address(reg_address), .write(reg_write), .write_data(reg_write_data), .read_data(reg_read_data), .written,
    .enable, .restart, .codes_write, .codes2_write, .hold_write,
    .engine, .status, .codes, .codes2, .errors, .hold
  );

  // LANE SIGNALS
  logic [LANES-1:0][15:0] rx_data, tx_data;
  logic [LANES-1:0]       rx_valid, lock7, lock15, far_good, need, in_link;
  logic [LANES-1:0][3:0]  write_seen;
  logic [LANES-1:0][4:0]  lane_state;

  // ENGINE
  logic [2:0]        active;
  logic [4:0]        engine_state;
  logic [3:0]        engine_cause;
  logic              start_lane, start_cal, start_trim, start_rx_sweep, start_tx_sweep, start_align, realign, start_echo;
  logic              send, acquire, trained, failed, bundle_up;
  logic              cal_busy, cal_done, cal_fail, select_pd;
  logic              trim_busy, trim_done, trim_fail;
  logic              rx_write, tx_write, phase_done, phase_fail, low_class;
  logic              align_done, align_fail, beyond_tap, force_tap, force_negative;
  logic              echo_busy, echo_done, echo_fail;
  logic [4:0]        cal_pu, cal_pd;
  logic [PHASE_BITS-1:0]   swept_rx_phase, swept_tx_phase;
  logic [BALANCE_BITS-1:0] lms_balance;
  logic [5:0]        trimmed_even, trimmed_odd;
  logic signed [5:0] lms_tap, kept_tap, echo_vote;
  logic [15:0]       current, previous;
  logic [7:0]        lag;
  logic              codes_owned;
  logic [7:0]        tick_count;

  sequencer #(.LANES(LANES)) sequencer (
    .clk, .rst_n(reset_n), .role, .enable, .restart, .need, .linked(|in_link),
    .rx_valid(rx_valid[active]), .write_seen(write_seen[active]), .lock7(lock7[active]), .lock15(lock15[active]),
    .cal_done, .cal_fail, .trim_done, .trim_fail, .phase_done, .phase_fail,
    .align_done, .align_fail, .beyond_tap, .low_class, .echo_done, .echo_fail,
    .active, .start_lane, .start_cal, .start_trim, .start_rx_sweep, .start_tx_sweep, .start_align, .realign, .start_echo,
    .send, .acquire, .trained, .failed, .cause(engine_cause), .bundle_up, .state(engine_state)
  );

  impedance_cal impedance_cal (
    .clk, .rst_n(reset_n), .start(start_cal), .compare(cal_compare[active]),
    .pu(cal_pu), .pd(cal_pd), .select_pd, .busy(cal_busy), .done(cal_done), .fail(cal_fail)
  );

  offset_trim offset_trim (
    .clk, .rst_n(reset_n), .start(start_trim), .rx_data(rx_data[active]), .rx_valid(rx_valid[active]),
    .trim_even(trimmed_even), .trim_odd(trimmed_odd), .busy(trim_busy), .done(trim_done), .fail(trim_fail)
  );

  phase phase (
    .clk, .rst_n(reset_n), .start_rx(start_rx_sweep), .start_tx(start_tx_sweep), .second(role), .acquire, .alternate(tick_count[5]),
    .rx_valid(rx_valid[active]), .far_good(far_good[active]), .echo_vote,
    .rx_phase(swept_rx_phase), .tx_phase(swept_tx_phase), .rx_write, .tx_write, .done(phase_done), .fail(phase_fail),
    .low_class
  );

  alignment alignment (
    .clk, .rst_n(reset_n), .start(start_align && !realign), .advance(start_align && realign), .role, .tx_data(tx_data[active]),
    .rx_data(rx_data[active]), .rx_valid(rx_valid[active]),
    .current, .previous, .force_tap, .force_negative, .lag, .done(align_done), .fail(align_fail), .beyond_tap
  );

  assign kept_tap = tap_sign[active] ? -6'(signed'({1'b0, tap[active]})) : 6'(signed'({1'b0, tap[active]}));

  echo_lms echo_lms (
    .clk, .rst_n(reset_n), .load(start_lane), .load_balance(balance[active]), .load_tap(kept_tap),
    .start(start_echo), .rx_data(rx_data[active]), .rx_valid(rx_valid[active]), .current, .previous,
    .balance(lms_balance), .tap(lms_tap), .echo_vote, .busy(echo_busy), .done(echo_done), .fail(echo_fail)
  );

  // The balance and tap registers follow the engine from the alignment to the end of the attempt.
  // The alignment holds the tap at full scale, and the transmit sweep classes codes by the echo's
  // agreement with our current bit, which a balance already nulled from an earlier training would
  // leave to the noise, so it runs at BALANCE_SWEEP. An attempt that fails before the echo step puts
  // the kept codes back.
  assign codes_owned = engine_state == STATE_ALIGN || engine_state == STATE_TX_SWEEP || engine_state == STATE_ECHO
                    || engine_state == STATE_RETRY;

  assign engine = {lag, 13'd0, active, 3'd0, engine_state};

  // LINK TIME-OUT TICK
  logic tick;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) tick_count <= '0;
    else          tick_count <= tick_count + 8'd1;

  assign tick = tick_count == '1;

  // LANES
  for (genvar l = 0; l < LANES; l++) begin : lane
    logic training;

    assign training = active == 3'(l) && !hold[l];

    rx_fifo rx_fifo (
      .clk, .rst_n(reset_n), .rx_word_clock(rx_word_clock[l]), .rx_word(rx_word[l]),
      .word(rx_data[l]), .valid(rx_valid[l]), .write_seen(write_seen[l])
    );

    prbs prbs (
      .clk, .rst_n(reset_n), .role, .tx_data(tx_data[l]), .rx_data(rx_data[l]), .rx_valid(rx_valid[l]),
      .count_errors(link_up[l]), .lock7(lock7[l]), .lock15(lock15[l]), .far_good(far_good[l]),
      .far_errors(errors[l][15:0])
    );

    link_supervisor link_supervisor (
      .clk, .rst_n(reset_n), .enable, .restart, .hold(hold[l]),
      .trained(trained && training), .failed(failed && training), .fail_cause(engine_cause),
      .bundle_up, .tick, .far_lock(role ? lock7[l] : lock15[l]),
      .need(need[l]), .in_link(in_link[l]), .link_up(link_up[l]), .cause(cause[l]), .state(lane_state[l])
    );

    // CODES
    // Every code is a register of the lane. A write sets it, and the engine sets it while it
    // trains the lane, unless the lane's hold bit keeps it as written.
    logic idle_written, tap_negative;
    logic [4:0] tap_magnitude;

    assign tap_negative  = force_tap ? force_negative : lms_tap < 0;
    assign tap_magnitude = force_tap ? 5'd31 : lms_tap < 0 ? 5'(-lms_tap) : 5'(lms_tap);

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) begin
        hold[l]         <= 1'b0;
        idle_written    <= 1'b1;
        pu[l]           <= 5'd16;
        pd[l]           <= 5'd16;
        balance[l]      <= BALANCE_MID;
        tap_sign[l]     <= 1'b0;
        tap[l]          <= 5'd0;
        trim_even[l]    <= 6'd32;
        trim_odd[l]     <= 6'd32;
        rx_phase[l]     <= PHASE_MID;
        tx_phase[l]     <= PHASE_MID;
      end else begin
        if (hold_write[l]) hold[l] <= written[0];

        if (codes_write[l]) begin
          {idle_written, tap[l], tap_sign[l], balance[l], pd[l], pu[l]}
            <= {written[24], written[22:18], written[17], written[16:10],
                written[9:5], written[4:0]};
        end else if (training) begin
          if (cal_busy || cal_done || cal_fail) begin
            pu[l] <= cal_pu;
            pd[l] <= cal_pd;
          end
          if (codes_owned) begin
            balance[l]  <= engine_state == STATE_TX_SWEEP ? BALANCE_SWEEP : lms_balance;
            tap_sign[l] <= tap_negative;
            tap[l]      <= tap_magnitude;
          end
        end

        if (codes2_write[l]) begin
          {tx_phase[l], rx_phase[l], trim_odd[l], trim_even[l]}
            <= {written[29:24], written[21:16], written[13:8], written[5:0]};
        end else if (training) begin
          if (trim_busy || trim_done || trim_fail) begin
            trim_even[l] <= trimmed_even;
            trim_odd[l]  <= trimmed_odd;
          end
          if (rx_write) rx_phase[l] <= swept_rx_phase;
          if (tx_write) tx_phase[l] <= swept_tx_phase;
        end
      end

    assign tx_word[l]       = tx_data[l];
    assign idle[l]          = hold[l] ? idle_written : !(in_link[l] || (training && send));
    assign cal_select_pd[l] = training && select_pd && cal_busy;

    // STATUS WORDS
    assign status[l] = {17'd0, lock15[l], lock7[l], link_up[l], cause[l], 3'd0,
                        training && engine_state != STATE_SELECT && engine_state != STATE_OFF ? engine_state : lane_state[l]};
    assign codes[l]  = {7'd0, idle[l], 1'b0, tap[l], tap_sign[l], balance[l], pd[l], pu[l]};
    assign codes2[l] = {2'd0, tx_phase[l], 2'd0, rx_phase[l], 2'd0, trim_odd[l], 2'd0, trim_even[l]};
    assign errors[l][31:16] = '0;
  end

endmodule
