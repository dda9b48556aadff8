// Drives the link model's lanes with fixed PRBS and codes, and prints one lane's margins (at either end)
// and its samples (end A).
`timescale 1ps/1ps
module model_probe #(parameter int LANES = 1);

  localparam int WORDS = 40;
  localparam int FIRST_SAMPLE = 400;
  localparam int SAMPLES = 48;
  localparam int STREAM = 16 * (WORDS + LANES + 2);

  logic clk = 1'b0;
  logic [LANES-1:0][15:0] near_word = '0, far_word = '0, rx_word_a, rx_word_b;
  logic [LANES-1:0] idle = '0, select = '0, tap_sign, compare_a, compare_b, word_clock_a, word_clock_b;
  logic [LANES-1:0][4:0] legs = '0, tap;
  logic [LANES-1:0][6:0] balance;
  logic [LANES-1:0][5:0] rx_phase, tx_phase;
  logic [LANES-1:0][5:0] trim_even, trim_odd;

  link_model #(.LANES(LANES)) model (
    .clk_a(clk), .clk_b(clk),
    .tx_word_a(near_word), .idle_a(idle), .pu_a(legs), .pd_a(legs), .balance_a(balance), .tap_sign_a(tap_sign),
    .tap_a(tap), .trim_even_a(trim_even), .trim_odd_a(trim_odd), .rx_phase_a(rx_phase), .tx_phase_a(tx_phase),
    .cal_select_pd_a(select), .cal_compare_a(compare_a), .rx_word_clock_a(word_clock_a), .rx_word_a,
    .tx_word_b(far_word), .idle_b(idle), .pu_b(legs), .pd_b(legs), .balance_b(balance), .tap_sign_b(tap_sign),
    .tap_b(tap), .trim_even_b(trim_even), .trim_odd_b(trim_odd), .rx_phase_b(rx_phase), .tx_phase_b(tx_phase),
    .cal_select_pd_b(select), .cal_compare_b(compare_b), .rx_word_clock_b(word_clock_b), .rx_word_b
  );

  // STREAMS
  // Lane l sends PRBS7 (near) and PRBS15 (far) from bit 16 l of the streams that noonecho.prbs makes.
  logic near_stream [0:STREAM-1];
  logic far_stream [0:STREAM-1];

  initial begin
    integer near_state, far_state, value;
    near_state = 7'h7f;
    far_state = 15'h1ace;
    for (int k = 0; k < STREAM; k++) begin
      value = ((near_state >> 6) ^ (near_state >> 5)) & 1;
      near_state = ((near_state << 1) | value) & 8'h7f;
      near_stream[k] = value;
      value = ((far_state >> 14) ^ (far_state >> 13)) & 1;
      far_state = ((far_state << 1) | value) & 16'h7fff;
      far_stream[k] = value;
    end
  end

  logic [15:0] near_next [0:LANES-1];
  logic [15:0] far_next [0:LANES-1];
  integer word = 0;

  task automatic next_words();
    for (int l = 0; l < LANES; l++)
      for (int i = 0; i < 16; i++) begin
        near_next[l][i] = near_stream[16 * (word + l) + i];
        far_next[l][i] = far_stream[16 * (word + l) + i];
      end
    word++;
  endtask

  for (genvar l = 0; l < LANES; l++) begin : lane
    always @(near_next[l]) near_word[l] <= near_next[l];
    always @(far_next[l]) far_word[l] <= far_next[l];
  end

  // CODES AND RUN
  initial begin
    integer code, probe_lane, probe_end;
    real scale, jitter, offset;
    if (!$value$plusargs("lane=%d", probe_lane)) probe_lane = 0;
    if (!$value$plusargs("end=%d", probe_end)) probe_end = 0;
    if (!$value$plusargs("balance=%d", code)) code = 64;
    balance = {LANES{7'(code)}};
    if (!$value$plusargs("tap=%d", code)) code = 0;
    tap_sign = {LANES{code < 0}};
    tap = {LANES{5'(code < 0 ? -code : code)}};
    if (!$value$plusargs("rx=%d", code)) code = 32;
    rx_phase = {LANES{6'(code)}};
    if (!$value$plusargs("tx=%d", code)) code = 32;
    tx_phase = {LANES{6'(code)}};
    if (!$value$plusargs("trim_even=%d", code)) code = 32;
    trim_even = {LANES{6'(code)}};
    if (!$value$plusargs("trim_odd=%d", code)) code = 32;
    trim_odd = {LANES{6'(code)}};
    legs = {LANES{5'd16}};
    if (!$value$plusargs("noise_scale=%f", scale)) scale = 1.0;
    if (!$value$plusargs("jitter_scale=%f", jitter)) jitter = 1.0;
    #1 model.set_noise(scale, jitter);
    if ($value$plusargs("offset_even=%f", offset)) model.set_offset_mv(0, probe_lane, 0, offset);
    if ($value$plusargs("offset_odd=%f", offset)) model.set_offset_mv(0, probe_lane, 1, offset);
    for (int l = 0; l < LANES; l++) model.set_latency(0, l, 0, 0);

    next_words();
    repeat (WORDS) begin
      #3999 clk = 1'b1;
      #1 next_words();
      #3999 clk = 1'b0;
    end

    $display("margin_early_mv = %0.4f", model.margin_mv(probe_end, probe_lane, -30.0));
    $display("margin_centre_mv = %0.4f", model.margin_mv(probe_end, probe_lane, 0.0));
    $display("margin_late_mv = %0.4f", model.margin_mv(probe_end, probe_lane, 30.0));
    model.set_noise(0.0, 0.0);
    model.refresh_cursors(0, probe_lane, 0.0);
    model.sample_inputs(0, probe_lane, FIRST_SAMPLE, SAMPLES, 0);
    for (int i = 0; i < SAMPLES; i++)
      $display("input_%0d = %0.6f", FIRST_SAMPLE + i, model.input_buffer[probe_lane * 64 + i]);
    if ($test$plusargs("check_centre")) model.check_centre(0, probe_lane);
    $display("folded_ps = %0.3f", model.folded_ps[rx_phase[probe_lane]]);
    $display("model_assertions = %0d", model.assertion_failures);
    $finish;
  end

endmodule
