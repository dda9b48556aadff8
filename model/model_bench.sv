// Two ends of training logic closed around the link model, with the trained codes and the statistical margin.
`timescale 1ps/1ps
module model_bench;

  localparam int LANES = 8;
  localparam int HALF_PERIOD_PS = 4000;
  localparam int CLOCK_SKEW_PS = 2900;            // clk_b against clk_a, any value
  localparam int RESET_WORDS = 16;
  localparam int LIMIT_WORDS = 160000;            // eight lanes trained one after another
  localparam int SETTLE_WORDS = 64;               // kept in the link after the last lane is up
  localparam int STUCK_WORDS = 1024;              // every lane linked or failed at both ends this long ends the run
  localparam int UI_PS = 500;
  localparam real SKEW_PS = 30.0;                 // clock-to-data skew the margin must tolerate

  // CLOCKS AND RESETS
  logic clk_a = 1'b0, clk_b = 1'b0;
  logic rst_n_a = 1'b0, rst_n_b = 1'b0;
  always #(HALF_PERIOD_PS) clk_a = ~clk_a;
  initial begin
    #(CLOCK_SKEW_PS);
    forever #(HALF_PERIOD_PS) clk_b = ~clk_b;
  end

  // NETS OF BOTH ENDS
  logic [LANES-1:0][15:0] tx_word_a, tx_word_b, rx_word_a, rx_word_b;
  logic [LANES-1:0]       idle_a, idle_b, tap_sign_a, tap_sign_b, cal_select_pd_a, cal_select_pd_b;
  logic [LANES-1:0]       cal_compare_a, cal_compare_b, rx_word_clock_a, rx_word_clock_b, link_up_a, link_up_b;
  logic [LANES-1:0][4:0]  pu_a, pd_a, pu_b, pd_b, tap_a, tap_b;
  logic [LANES-1:0][noonecho_pkg::BALANCE_BITS-1:0] balance_a, balance_b;
  logic [LANES-1:0][noonecho_pkg::PHASE_BITS-1:0]   rx_phase_a, rx_phase_b, tx_phase_a, tx_phase_b;
  logic [LANES-1:0][5:0]  trim_even_a, trim_even_b, trim_odd_a, trim_odd_b;
  logic [LANES-1:0][3:0]  cause_a, cause_b;
  logic [31:0]            read_a, read_b;

  noonecho_logic #(.LANES(LANES)) end_a (
    .clk(clk_a), .rst_n(rst_n_a), .role(1'b0),
    .reg_address(8'd0), .reg_write(1'b0), .reg_write_data(32'd0), .reg_read_data(read_a),
    .tx_word(tx_word_a), .idle(idle_a), .pu(pu_a), .pd(pd_a), .balance(balance_a), .tap_sign(tap_sign_a), .tap(tap_a),
    .trim_even(trim_even_a), .trim_odd(trim_odd_a), .rx_phase(rx_phase_a), .tx_phase(tx_phase_a),
    .cal_select_pd(cal_select_pd_a), .cal_compare(cal_compare_a),
    .rx_word_clock(rx_word_clock_a), .rx_word(rx_word_a), .link_up(link_up_a), .cause(cause_a)
  );

  noonecho_logic #(.LANES(LANES)) end_b (
    .clk(clk_b), .rst_n(rst_n_b), .role(1'b1),
    .reg_address(8'd0), .reg_write(1'b0), .reg_write_data(32'd0), .reg_read_data(read_b),
    .tx_word(tx_word_b), .idle(idle_b), .pu(pu_b), .pd(pd_b), .balance(balance_b), .tap_sign(tap_sign_b), .tap(tap_b),
    .trim_even(trim_even_b), .trim_odd(trim_odd_b), .rx_phase(rx_phase_b), .tx_phase(tx_phase_b),
    .cal_select_pd(cal_select_pd_b), .cal_compare(cal_compare_b),
    .rx_word_clock(rx_word_clock_b), .rx_word(rx_word_b), .link_up(link_up_b), .cause(cause_b)
  );

  link_model #(.LANES(LANES)) model (
    .clk_a, .clk_b,
    .tx_word_a, .idle_a, .pu_a, .pd_a, .balance_a, .tap_sign_a, .tap_a, .trim_even_a, .trim_odd_a,
    .rx_phase_a, .tx_phase_a, .cal_select_pd_a, .cal_compare_a, .rx_word_clock_a, .rx_word_a,
    .tx_word_b, .idle_b, .pu_b, .pd_b, .balance_b, .tap_sign_b, .tap_b, .trim_even_b, .trim_odd_b,
    .rx_phase_b, .tx_phase_b, .cal_select_pd_b, .cal_compare_b, .rx_word_clock_b, .rx_word_b
  );

  // ECHO ADAPTATION OF END A
  // The first entry into the echo step starts the count, and the first exit that is not a failure ends it.
  integer words = 0;
  integer echo_start [0:LANES-1];
  integer echo_stop [0:LANES-1];
  logic [4:0] state [0:LANES-1];

  logic [LANES-1:0] settled;
  integer settled_words = 0;

  // A lane's status shows the engine's step while the engine trains it. Once both ends have given
  // every lane its attempt, the lanes that are trained enter the link at once.

  for (genvar l = 0; l < LANES; l++) begin : watch
    assign state[l] = end_a.status[l][4:0];
    assign settled[l] = (link_up_a[l] && link_up_b[l]) || (end_a.bundle_up && end_b.bundle_up);
  end

  always @(posedge clk_a) settled_words <= &settled ? settled_words + 1 : 0;

  always @(posedge clk_a) begin
    words <= words + 1;
    for (int l = 0; l < LANES; l++) begin
      if (state[l] == noonecho_pkg::STATE_ECHO && echo_start[l] < 0) echo_start[l] <= words;
      if (state[l] != noonecho_pkg::STATE_ECHO && state[l] != noonecho_pkg::STATE_RETRY && echo_start[l] >= 0 && echo_stop[l] < 0) echo_stop[l] <= words;
    end
  end

  // TRAINING TRACE
  integer trace = 0;
  logic [48:0] last_codes = '1;
  wire [48:0] codes_a0 = {pu_a[0], pd_a[0], balance_a[0], tap_sign_a[0], tap_a[0], trim_even_a[0], trim_odd_a[0],
                         rx_phase_a[0], tx_phase_a[0], 1'b0, idle_a[0]};

  always @(posedge clk_a)
    if (trace != 0 && rst_n_a && codes_a0 !== last_codes) begin
      $fdisplay(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", words * 16, pu_a[0], pd_a[0], balance_a[0],
                tap_sign_a[0] ? -int'(tap_a[0]) : int'(tap_a[0]), trim_even_a[0], trim_odd_a[0], rx_phase_a[0],
                tx_phase_a[0], idle_a[0], state[0]);
      last_codes <= codes_a0;
    end

  // FIGURES
  function automatic real far_at(input integer code, input integer m);
    return model.pulse_far(model.folded_ps[code] + m * model.ui_ps);
  endfunction

  task automatic print_figures();
    integer failures, worst_converge, code;
    real worst_margin, worst_linked, worst_trained, isi_signed, isi_absolute, cursor;
    real lane_margin [0:2];

    // codes of end A lane 0
    $display("pu_code = %0d", pu_a[0]);
    $display("pd_code = %0d", pd_a[0]);
    $display("balance_code = %0d", balance_a[0]);
    $display("tap_code = %0d", tap_sign_a[0] ? -int'(tap_a[0]) : int'(tap_a[0]));
    $display("trim_even_code = %0d", trim_even_a[0]);
    $display("trim_odd_code = %0d", trim_odd_a[0]);
    $display("rx_phase_code = %0d", rx_phase_a[0]);
    $display("tx_phase_code = %0d", tx_phase_a[0]);

    // lanes that did not link, and convergence
    failures = 0;
    worst_converge = 0;
    for (int l = 0; l < LANES; l++) begin
      if (!link_up_a[l] || !link_up_b[l]) begin
        failures++;
        $display("lane %0d: not linked, causes %0d (A) and %0d (B)", l, cause_a[l], cause_b[l]);
      end
      if (echo_start[l] < 0 || echo_stop[l] < 0) worst_converge = 16 * LIMIT_WORDS;
      else if (16 * (echo_stop[l] - echo_start[l]) > worst_converge) worst_converge = 16 * (echo_stop[l] - echo_start[l]);
    end
    $display("converge_ui = %0d", worst_converge);
    $display("model_failures = %0d", failures);

    // far pulse at end A lane 0's trained phase, as the pulse of a one against zeros
    code = rx_phase_a[0];
    isi_signed = 0.0;
    isi_absolute = 0.0;
    for (int m = -2; m <= 40; m++)
      if (m != 0) begin
        cursor = far_at(code, m);
        isi_signed += cursor;
        isi_absolute += cursor < 0.0 ? -cursor : cursor;
      end
    $display("main_mv = %0.3f", far_at(code, 0));
    $display("isi_signed_mv = %0.3f", isi_signed);
    $display("isi_abs_mv = %0.3f", isi_absolute);

    // statistical margin of every lane of both ends at three skews, and a line for each lane
    worst_margin = 1.0e9;
    worst_linked = 1.0e9;
    worst_trained = 1.0e9;
    for (int e = 0; e < 2; e++)
      for (int l = 0; l < LANES; l++) begin
        for (int s = 0; s < 3; s++) begin
          lane_margin[s] = model.margin_mv(e, l, (s - 1) * SKEW_PS);
          if (lane_margin[s] < worst_margin) worst_margin = lane_margin[s];
          if (link_up_a[l] && link_up_b[l] && lane_margin[s] < worst_linked) worst_linked = lane_margin[s];
        end
        if (lane_margin[1] < worst_trained) worst_trained = lane_margin[1];
        if (e == 0 && l == 0) begin
          $display("margin_early_mv = %0.3f", lane_margin[0]);
          $display("margin_centre_mv = %0.3f", lane_margin[1]);
          $display("margin_late_mv = %0.3f", lane_margin[2]);
        end
        if (e == 0)
          $display("lane %0d of end A: balance %0d, tap %0d, trims %0d and %0d, rx phase %0d, tx phase %0d, echo steps %0d UI, margins %0.1f, %0.1f and %0.1f mV",
                   l, balance_a[l], tap_sign_a[l] ? -int'(tap_a[l]) : int'(tap_a[l]), trim_even_a[l], trim_odd_a[l],
                   rx_phase_a[l], tx_phase_a[l], echo_start[l] < 0 || echo_stop[l] < 0 ? -1 : 16 * (echo_stop[l] - echo_start[l]),
                   lane_margin[0], lane_margin[1], lane_margin[2]);
        else
          $display("lane %0d of end B: balance %0d, tap %0d, trims %0d and %0d, rx phase %0d, tx phase %0d, margins %0.1f, %0.1f and %0.1f mV",
                   l, balance_b[l], tap_sign_b[l] ? -int'(tap_b[l]) : int'(tap_b[l]), trim_even_b[l], trim_odd_b[l],
                   rx_phase_b[l], tx_phase_b[l], lane_margin[0], lane_margin[1], lane_margin[2]);
      end
    if (worst_linked < 1.0e8) $display("margin_linked_mv = %0.3f", worst_linked);
    $display("margin_trained_mv = %0.3f", worst_trained);
    $display("margin_mv = %0.3f", worst_margin);
    $display("margin_noise_mv = %0.2f", model.noise_mv);
    $display("margin_jitter_ps = %0.2f", model.jitter_ps);
    $display("The margin is a statistical estimate at 1e-12 from the model's cursors, with Gaussian noise and jitter.");

    // every linked lane of both ends sampling on the far pulse's centre, its instant folded
    for (int l = 0; l < LANES; l++)
      if (link_up_a[l] && link_up_b[l]) begin
        model.check_centre(0, l);
        model.check_centre(1, l);
      end
    $display("model_assertions = %0d", model.assertion_failures);
  endtask

  // margin of end A lane 0 against the sampling instant's offset from the trained phase
  task automatic write_bathtub(input string file);
    integer fd;
    fd = $fopen(file, "w");
    for (int skew = -150; skew <= 150; skew += 10) $fdisplay(fd, "%0d %0.3f", skew, model.margin_mv(0, 0, skew));
    $fclose(fd);
  endtask

  // RUN
  initial begin
    string trace_file, bathtub_file;
    for (int l = 0; l < LANES; l++) begin
      echo_start[l] = -1;
      echo_stop[l] = -1;
    end
    if ($value$plusargs("trace=%s", trace_file)) trace = $fopen(trace_file, "w");
    repeat (RESET_WORDS) @(posedge clk_a);
    rst_n_a = 1'b1;
    rst_n_b = 1'b1;
    while (!(&link_up_a && &link_up_b) && settled_words < STUCK_WORDS && words < LIMIT_WORDS) begin
      @(posedge clk_a);
      if (words % 2000 == 0) begin
        $display("word %0d: lane 0 states %0d and %0d, links %b and %b", words, state[0], end_b.status[0][4:0],
                 link_up_a, link_up_b);
        $fflush();
      end
    end
    repeat (SETTLE_WORDS) @(posedge clk_a);
    $display("trained in %0d words", words);
    print_figures();
    if ($value$plusargs("bathtub=%s", bathtub_file)) write_bathtub(bathtub_file);
    if (trace != 0) $fclose(trace);
    $finish;
  end

endmodule
