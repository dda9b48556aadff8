`timescale 1ps/1ps
// Drives one lane of the link model with fixed PRBS and codes, and prints samples and margins.
module model_probe;

  localparam int WORDS = 40;
  localparam int FIRST_SAMPLE = 400;
  localparam int SAMPLES = 48;

  logic clk = 1'b0;
  logic [0:0][15:0] near_word = '0, far_word = '0, rx_word_a, rx_word_b;
  logic [0:0] idle = '0, select = '0, tap_sign, compare_a, compare_b, word_clock_a, word_clock_b;
  logic [0:0][4:0] legs = 5'd16, balance, tap, rx_phase, tx_phase;
  logic [0:0][5:0] trim_even, trim_odd;

  link_model #(.LANES(1)) model (
    .clk_a(clk), .clk_b(clk),
    .tx_word_a(near_word), .idle_a(idle), .pu_a(legs), .pd_a(legs), .balance_a(balance), .tap_sign_a(tap_sign),
    .tap_a(tap), .trim_even_a(trim_even), .trim_odd_a(trim_odd), .rx_phase_a(rx_phase), .tx_phase_a(tx_phase),
    .cal_select_pd_a(select), .cal_compare_a(compare_a), .rx_word_clock_a(word_clock_a), .rx_word_a,
    .tx_word_b(far_word), .idle_b(idle), .pu_b(legs), .pd_b(legs), .balance_b(balance), .tap_sign_b(tap_sign),
    .tap_b(tap), .trim_even_b(trim_even), .trim_odd_b(trim_odd), .rx_phase_b(rx_phase), .tx_phase_b(tx_phase),
    .cal_select_pd_b(select), .cal_compare_b(compare_b), .rx_word_clock_b(word_clock_b), .rx_word_b
  );

  integer near_state = 7'h7f, far_state = 15'h1ace;

  task automatic next_words();
    logic [15:0] near, far;
    integer value;
    for (int i = 0; i < 16; i++) begin
      value = ((near_state >> 6) ^ (near_state >> 5)) & 1;
      near_state = ((near_state << 1) | value) & 8'h7f;
      near[i] = value;
      value = ((far_state >> 14) ^ (far_state >> 13)) & 1;
      far_state = ((far_state << 1) | value) & 16'h7fff;
      far[i] = value;
    end
    near_word[0] <= near;
    far_word[0] <= far;
  endtask

  initial begin
    integer code;
    real scale, jitter, offset;
    if (!$value$plusargs("balance=%d", code)) code = 16;
    balance[0] = code;
    if (!$value$plusargs("tap=%d", code)) code = 0;
    tap_sign[0] = code < 0;
    tap[0] = code < 0 ? -code : code;
    if (!$value$plusargs("rx=%d", code)) code = 16;
    rx_phase[0] = code;
    if (!$value$plusargs("tx=%d", code)) code = 16;
    tx_phase[0] = code;
    if (!$value$plusargs("trim_even=%d", code)) code = 32;
    trim_even[0] = code;
    if (!$value$plusargs("trim_odd=%d", code)) code = 32;
    trim_odd[0] = code;
    if (!$value$plusargs("noise_scale=%f", scale)) scale = 1.0;
    if (!$value$plusargs("jitter_scale=%f", jitter)) jitter = 1.0;
    model.set_noise(scale, jitter);
    if ($value$plusargs("offset_even=%f", offset)) model.set_offset_mv(0, 0, 0, offset);
    if ($value$plusargs("offset_odd=%f", offset)) model.set_offset_mv(0, 0, 1, offset);
    model.set_latency(0, 0, 0, 0);

    next_words();
    repeat (WORDS) begin
      #4000 clk = 1'b1;
      #1 next_words();
      #3999 clk = 1'b0;
    end

    $display("margin_early_mv = %0.4f", model.margin_mv(0, 0, -30.0));
    $display("margin_centre_mv = %0.4f", model.margin_mv(0, 0, 0.0));
    $display("margin_late_mv = %0.4f", model.margin_mv(0, 0, 30.0));
    model.set_noise(0.0, 0.0);
    model.refresh_cursors(0, 0, 0.0);
    model.sample_inputs(0, 0, FIRST_SAMPLE, SAMPLES, 0);
    for (int i = 0; i < SAMPLES; i++) $display("input_%0d = %0.6f", FIRST_SAMPLE + i, model.input_buffer[i]);
    $display("model_assertions = %0d", model.assertion_failures);
    $finish;
  end

endmodule
