`timescale 1ps/1ps
module logic_bench;
  import noonecho_pkg::STATE_LINK, noonecho_pkg::STATE_READY, noonecho_pkg::PHASE_BITS, noonecho_pkg::BALANCE_BITS;

  localparam int LANES = 8;
  localparam int PERIOD_PS = 8000;
  localparam int B_PHASE_PS = 3100;             // clk_b against clk_a, any phase will do
  localparam int X_WINDOW_WORDS = 256;
  localparam int LINK_WORDS = 256;
  localparam int TRAIN_LIMIT_US = 1500;         // both ends' bundles trained lane by lane
  localparam int PHASE_CODES = 1 << PHASE_BITS;
  localparam int BALANCE_CODES = 1 << BALANCE_BITS;

  // CAUSES
  localparam int CAL_RANGE = 1, NO_CLOCK = 2, FAR_ACTIVE = 3, TRIM_RANGE = 4, NO_EYE = 5;
  localparam int ALIGNMENT = 6, ECHO_RANGE = 7, LINK_LOST = 8, TIMEOUT = 9;

  // CLOCKS AND RESETS
  logic clk_a = 1'b0, clk_b = 1'b0;
  logic rst_a = 1'b1, rst_b = 1'b1;
  logic role_a = 1'b0, role_b = 1'b1;

  always #(PERIOD_PS / 2) clk_a = !clk_a;
  initial begin
    #(B_PHASE_PS);
    forever #(PERIOD_PS / 2) clk_b = !clk_b;
  end

  // ENDS
  logic [7:0]              address_a = '0, address_b = '0;
  logic                    write_a = 1'b0, write_b = 1'b0;
  logic [31:0]             write_data_a = '0, write_data_b = '0;
  logic [31:0]             read_data_a, read_data_b;
  logic [LANES-1:0][15:0]  tx_word_a, tx_word_b, rx_word_a, rx_word_b;
  logic [LANES-1:0]        idle_a, idle_b, tap_sign_a, tap_sign_b;
  logic [LANES-1:0][4:0]   pu_a, pd_a, pu_b, pd_b, tap_a, tap_b;
  logic [LANES-1:0][BALANCE_BITS-1:0] balance_a, balance_b;
  logic [LANES-1:0][5:0]   trim_even_a, trim_odd_a, trim_even_b, trim_odd_b;
  logic [LANES-1:0][PHASE_BITS-1:0]   rx_phase_a, tx_phase_a, rx_phase_b, tx_phase_b;
  logic [LANES-1:0]        cal_select_pd_a, cal_select_pd_b, cal_compare_a, cal_compare_b;
  logic [LANES-1:0]        rx_word_clock_a, rx_word_clock_b, link_up_a, link_up_b;
  logic [LANES-1:0][3:0]   cause_a, cause_b;

  noonecho_logic #(.LANES(LANES)) logic_a (
    .clk(clk_a), .rst_n(rst_a), .role(role_a),
    .reg_address(address_a), .reg_write(write_a), .reg_write_data(write_data_a), .reg_read_data(read_data_a),
    .tx_word(tx_word_a), .idle(idle_a), .pu(pu_a), .pd(pd_a), .balance(balance_a), .tap_sign(tap_sign_a),
    .tap(tap_a), .trim_even(trim_even_a), .trim_odd(trim_odd_a), .rx_phase(rx_phase_a), .tx_phase(tx_phase_a),
    .cal_select_pd(cal_select_pd_a), .cal_compare(cal_compare_a),
    .rx_word_clock(rx_word_clock_a), .rx_word(rx_word_a), .link_up(link_up_a), .cause(cause_a)
  );

  noonecho_logic #(.LANES(LANES)) logic_b (
    .clk(clk_b), .rst_n(rst_b), .role(role_b),
    .reg_address(address_b), .reg_write(write_b), .reg_write_data(write_data_b), .reg_read_data(read_data_b),
    .tx_word(tx_word_b), .idle(idle_b), .pu(pu_b), .pd(pd_b), .balance(balance_b), .tap_sign(tap_sign_b),
    .tap(tap_b), .trim_even(trim_even_b), .trim_odd(trim_odd_b), .rx_phase(rx_phase_b), .tx_phase(tx_phase_b),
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

  // RESULTS
  string case_name;
  int    failures = 0;
  int    x_outputs = 0;
  int    cal_fail_flagged = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  // UNKNOWN OUTPUTS
  // Every output bit of both ends is watched from the second word of a reset to
  // X_WINDOW_WORDS after its release, and each bit found unknown once counts once.
  localparam int OUTPUT_BITS = 32 + LANES * (16 + 1 + 5 + 5 + BALANCE_BITS + 1 + 5 + 6 + 6 + 2 * PHASE_BITS + 1 + 1 + 4);

  logic [OUTPUT_BITS-1:0] outputs_a, outputs_b;
  bit   [OUTPUT_BITS-1:0] unknown_a = '0, unknown_b = '0;
  int   watch_a = 0, watch_b = 0;

  assign outputs_a = {read_data_a, tx_word_a, idle_a, pu_a, pd_a, balance_a, tap_sign_a, tap_a, trim_even_a,
                      trim_odd_a, rx_phase_a, tx_phase_a, cal_select_pd_a, link_up_a, cause_a};
  assign outputs_b = {read_data_b, tx_word_b, idle_b, pu_b, pd_b, balance_b, tap_sign_b, tap_b, trim_even_b,
                      trim_odd_b, rx_phase_b, tx_phase_b, cal_select_pd_b, link_up_b, cause_b};

  int held_a = 0, held_b = 0;

  always @(negedge clk_a) begin
    if (!rst_a) held_a++;
    else        held_a = 0;
    if (held_a > 1 || watch_a > 0)
      for (int i = 0; i < OUTPUT_BITS; i++) if (outputs_a[i] !== 1'b0 && outputs_a[i] !== 1'b1) unknown_a[i] = 1'b1;
    if (!rst_a)           watch_a = X_WINDOW_WORDS;
    else if (watch_a > 0) watch_a--;
  end

  always @(negedge clk_b) begin
    if (!rst_b) held_b++;
    else        held_b = 0;
    if (held_b > 1 || watch_b > 0)
      for (int i = 0; i < OUTPUT_BITS; i++) if (outputs_b[i] !== 1'b0 && outputs_b[i] !== 1'b1) unknown_b[i] = 1'b1;
    if (!rst_b)           watch_b = X_WINDOW_WORDS;
    else if (watch_b > 0) watch_b--;
  end

  // TRACE
  bit trace;
  initial trace = $test$plusargs("trace");

  for (genvar l = 0; l < LANES; l++) begin : watch
    always @(logic_a.status[l][4:0])
      if (trace) $display("%0t ns A%0d state %0d cause %0d", $time / 1000, l, logic_a.status[l][4:0], cause_a[l]);
    always @(logic_b.status[l][4:0])
      if (trace) $display("%0t ns B%0d state %0d cause %0d", $time / 1000, l, logic_b.status[l][4:0], cause_b[l]);
  end

  // REGISTER ACCESS
  task automatic write_register(input int e, input logic [7:0] address, input logic [31:0] data);
    if (e == 0) begin
      @(negedge clk_a);
      address_a = address; write_data_a = data; write_a = 1'b1;
      @(negedge clk_a);
      write_a = 1'b0;
    end else begin
      @(negedge clk_b);
      address_b = address; write_data_b = data; write_b = 1'b1;
      @(negedge clk_b);
      write_b = 1'b0;
    end
  endtask

  // Read data follows its address by one clock.
  task automatic read_register(input int e, input logic [7:0] address, output logic [31:0] data);
    if (e == 0) begin
      @(negedge clk_a);
      address_a = address;
      @(negedge clk_a);
      data = read_data_a;
    end else begin
      @(negedge clk_b);
      address_b = address;
      @(negedge clk_b);
      data = read_data_b;
    end
  endtask

  function automatic logic [7:0] lane_register(input int l, input int offset);
    return 8'h10 + 8'(8 * l + offset);
  endfunction

  // CODES OF A LANE
  function automatic int code_pu(input int e, input int l);  return e == 0 ? pu_a[l] : pu_b[l]; endfunction
  function automatic int code_pd(input int e, input int l);  return e == 0 ? pd_a[l] : pd_b[l]; endfunction
  function automatic int code_rx(input int e, input int l);  return e == 0 ? rx_phase_a[l] : rx_phase_b[l]; endfunction
  function automatic int code_tx(input int e, input int l);  return e == 0 ? tx_phase_a[l] : tx_phase_b[l]; endfunction
  function automatic int code_balance(input int e, input int l); return e == 0 ? balance_a[l] : balance_b[l]; endfunction
  function automatic int code_link(input int e, input int l); return e == 0 ? link_up_a[l] : link_up_b[l]; endfunction
  function automatic int code_cause(input int e, input int l); return e == 0 ? cause_a[l] : cause_b[l]; endfunction

  function automatic int code_tap(input int e, input int l);
    int magnitude;
    magnitude = e == 0 ? tap_a[l] : tap_b[l];
    return (e == 0 ? tap_sign_a[l] : tap_sign_b[l]) ? -magnitude : magnitude;
  endfunction

  function automatic int code_trim(input int e, input int l, input int slicer);
    if (e == 0) return slicer ? trim_odd_a[l] : trim_even_a[l];
    return slicer ? trim_odd_b[l] : trim_even_b[l];
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // EXPECTED CODES FROM THE MODEL'S PARAMETERS
  function automatic int expected_pu();
    real node, best;
    int code;
    best = 1.0e9;
    for (int c = 0; c < 32; c++) begin
      node = model.vdd * model.zq_ohm / (model.zq_ohm + model.cal_pu_ohm[c]);
      if (magnitude(node - model.vdd / 2.0) < best) begin
        best = magnitude(node - model.vdd / 2.0);
        code = c;
      end
    end
    return code;
  endfunction

  function automatic int expected_pd(input int pu);
    real node, best;
    int code;
    best = 1.0e9;
    for (int c = 0; c < 32; c++) begin
      node = model.vdd * model.cal_pd_ohm[c] / (model.cal_pu_ohm[pu] + model.cal_pd_ohm[c]);
      if (magnitude(node - model.vdd / 2.0) < best) begin
        best = magnitude(node - model.vdd / 2.0);
        code = c;
      end
    end
    return code;
  endfunction

  // With both drivers idle the slicer sees the idle level, its own offset and the trim.
  function automatic int expected_trim(input int e, input int l, input int slicer);
    real code;
    code = 32.0 - (model.idle_level_mv + model.slicer_raw_mv[slicer] + model.offset_knob_mv[2 * (e * LANES + l) + slicer])
                  / model.slicer_trim_mv[slicer];
    return $rtoi(code + 0.5);
  endfunction

  function automatic real echo_time(input int e, input int l);
    return model.echo_phase(e, code_rx(e, l), code_tx(e, l), model.skew_ps);
  endfunction

  // Time between our own pad edge and the sampling instant, whichever side is nearer.
  function automatic real edge_margin(input int e, input int l);
    real after;
    after = echo_time(e, l);
    return after < model.ui_ps - after ? after : model.ui_ps - after;
  endfunction

  function automatic int expected_tap(input int e, input int l);
    int n, code;
    real cursor, best;
    n = e * LANES + l;
    if (model.tap_need_on[n]) cursor = model.tap_need_mv[n];
    else cursor = model.pulse_echo(code_balance(e, l), echo_time(e, l) + model.ui_ps) / 2.0;
    best = 1.0e9;
    for (int c = -31; c <= 31; c++)
      if (magnitude(model.tap_mv[c + 31] - cursor) < best) begin
        best = magnitude(model.tap_mv[c + 31] - cursor);
        code = c;
      end
    return code;
  endfunction

  function automatic int expected_balance(input int e, input int l);
    int code;
    real cursor, best;
    best = 1.0e9;
    for (int b = 0; b < BALANCE_CODES; b++) begin
      cursor = model.pulse_echo(b, echo_time(e, l)) / 2.0;
      if (magnitude(cursor) < best) begin
        best = magnitude(cursor);
        code = b;
      end
    end
    return code;
  endfunction

  function automatic bit near(input int a, input int b);
    return a - b <= 1 && b - a <= 1;
  endfunction

  // A 7-bit balance code settles within a five-code window, and its step is a quarter of the 5-bit
  // code's, so two codes (about 2.8 mV at the slicer) are half the 5-bit code's one.
  function automatic bit near_balance(input int a, input int b);
    return a - b <= 2 && b - a <= 2;
  endfunction

  // EYE CENTRE
  // The far eye's opening at an instant is its largest cursor less the others, so it closes once a UI,
  // where the far data cross. The eye's centre lies midway between the crossings before and after the
  // trained sampling instant.
  localparam real EYE_STEP_PS = 2.0;
  localparam real CENTRE_CODES = 2.0;

  function automatic real far_opening(input real at);
    real cursor, largest, sum;
    largest = 0.0;
    sum = 0.0;
    for (int m = -2; m <= 40; m++) begin
      cursor = magnitude(model.pulse_far(at + m * model.ui_ps));
      sum += cursor;
      if (cursor > largest) largest = cursor;
    end
    return 2.0 * largest - sum;
  endfunction

  function automatic real crossing(input real from, input real direction);
    real least, found, at, opening;
    least = 1.0e9;
    found = from;
    for (at = 0.0; at <= model.ui_ps; at += EYE_STEP_PS) begin
      opening = far_opening(from + direction * at);
      if (opening < least) begin
        least = opening;
        found = from + direction * at;
      end
    end
    return found;
  endfunction

  // The rx codes go round one clock period, so an instant is placed on that circle of codes, between
  // the two codes around it, and the offset is taken the short way round.
  function automatic real code_at(input real at);
    real period, folded, low, high;
    period = 2.0 * model.ui_ps;
    folded = at - period * $floor((at - model.sample_ps[0]) / period);
    for (int c = 0; c < PHASE_CODES; c++) begin
      low = model.sample_ps[c];
      high = c == PHASE_CODES - 1 ? model.sample_ps[0] + period : model.sample_ps[c + 1];
      if (folded >= low && folded < high) return c + (folded - low) / (high - low);
    end
    return 0.0;
  endfunction

  // Offset of the trained sampling instant from the eye's centre, in phase codes.
  function automatic real centre_offset(input int e, input int l);
    real instant, centre, offset;
    instant = model.sample_ps[code_rx(e, l)] + model.skew_ps;
    centre = (crossing(instant, -1.0) + crossing(instant, 1.0)) / 2.0;
    offset = code_rx(e, l) - code_at(centre - model.skew_ps);
    return offset - PHASE_CODES * $floor(offset / PHASE_CODES + 0.5);
  endfunction

  // CHECKS OF A LANE
  function automatic string where(input int e, input int l);
    return $sformatf("end %s lane %0d", e == 0 ? "A" : "B", l);
  endfunction

  task automatic check_status_register(input int e, input int l);
    logic [31:0] status;
    read_register(e, lane_register(l, 0), status);
    check(status[11:8] == code_cause(e, l) && status[12] == code_link(e, l),
          $sformatf("%s: status register %h disagrees with cause %0d, link %0d", where(e, l), status,
                    code_cause(e, l), code_link(e, l)));
  endtask

  task automatic check_trained(input int e, input int l);
    int want;
    logic [31:0] errors;
    check(code_link(e, l) == 1, $sformatf("%s: no link (cause %0d)", where(e, l), code_cause(e, l)));
    check(code_cause(e, l) == 0, $sformatf("%s: cause %0d in link", where(e, l), code_cause(e, l)));
    want = expected_pu();
    check(near(code_pu(e, l), want), $sformatf("%s: pu %0d, expected %0d", where(e, l), code_pu(e, l), want));
    want = expected_pd(code_pu(e, l));
    check(near(code_pd(e, l), want), $sformatf("%s: pd %0d, expected %0d", where(e, l), code_pd(e, l), want));
    for (int s = 0; s < 2; s++) begin
      want = expected_trim(e, l, s);
      check(near(code_trim(e, l, s), want), $sformatf("%s: trim %s %0d, expected %0d", where(e, l),
            s ? "odd" : "even", code_trim(e, l, s), want));
    end
    want = expected_tap(e, l);
    check(near(code_tap(e, l), want), $sformatf("%s: tap %0d, zero-forcing %0d", where(e, l), code_tap(e, l), want));
    want = expected_balance(e, l);
    check(near_balance(code_balance(e, l), want), $sformatf("%s: balance %0d, null of r0 at %0d", where(e, l),
          code_balance(e, l), want));
    check(edge_margin(e, l) >= 200.0, $sformatf("%s: our edge %0.0f ps from the sampling instant", where(e, l),
          edge_margin(e, l)));
    check(magnitude(centre_offset(e, l)) <= CENTRE_CODES, $sformatf("%s: rx phase %0d is %0.1f codes from the eye's centre",
          where(e, l), code_rx(e, l), centre_offset(e, l)));
    check_status_register(e, l);
    read_register(e, lane_register(l, 3), errors);
    $display("INFO %s: pu %0d pd %0d trim %0d %0d rx %0d (%0.1f from centre) tx %0d edge %0.0f ps balance %0d tap %0d lag %0d",
             where(e, l), code_pu(e, l), code_pd(e, l), code_trim(e, l, 0), code_trim(e, l, 1), code_rx(e, l),
             centre_offset(e, l), code_tx(e, l), edge_margin(e, l), code_balance(e, l), code_tap(e, l), errors[31:24]);
  endtask

  task automatic check_link_errors(input int e, input int l);
    logic [31:0] errors;
    read_register(e, lane_register(l, 3), errors);
    check(errors[15:0] == 0, $sformatf("%s: %0d bit errors in the link", where(e, l), errors[15:0]));
  endtask

  task automatic check_failed(input int e, input int l, input int cause);
    logic [31:0] status;
    read_register(e, lane_register(l, 0), status);
    check(code_cause(e, l) == cause, $sformatf("%s: cause %0d, expected %0d", where(e, l), code_cause(e, l), cause));
    check(status[4:0] != STATE_LINK && status[4:0] != STATE_READY,
          $sformatf("%s: state %0d, a failed lane counted as trained", where(e, l), status[4:0]));
    check(code_link(0, l) == 0 && code_link(1, l) == 0, $sformatf("%s: link up on a failed lane", where(e, l)));
    check(e == 0 ? idle_a[l] : idle_b[l], $sformatf("%s: driver not idle after a failure", where(e, l)));
    check_status_register(e, l);
  endtask

  task automatic check_down(input int e, input int l);
    check(code_link(e, l) == 0, $sformatf("%s: link up", where(e, l)));
    check(code_cause(e, l) != 0, $sformatf("%s: no cause", where(e, l)));
  endtask

  // WAITS
  function automatic bit all_up();
    return &link_up_a && &link_up_b;
  endfunction

  task automatic wait_all_up(input int limit_us);
    int started;
    started = $time / 1_000_000;
    for (int t = 0; t < limit_us * 1000 && !all_up(); t += 100) #(100_000);
    check(all_up(), $sformatf("not every lane in link within %0d us (A %b, B %b)", limit_us, link_up_a, link_up_b));
    $display("INFO %s: every lane in link %0d us after the wait began", case_name, $time / 1_000_000 - started);
  endtask

  // Both ends have given every lane its attempt, and the failed lanes are set aside.
  task automatic wait_bundles(input int limit_us);
    for (int t = 0; t < limit_us * 1000 && !(logic_a.bundle_up && logic_b.bundle_up); t += 100) #(100_000);
    check(logic_a.bundle_up && logic_b.bundle_up, $sformatf("not every lane attempted within %0d us", limit_us));
  endtask

  task automatic words(input int count);
    repeat (count) @(posedge clk_a);
  endtask

  // LATENCIES
  // Sets 0 to 3 together give every latency of 0 to 31 bits with both parities, the first
  // end taking 0 to 15 and the second end 16 to 31. Later sets repeat them.
  task automatic set_latencies(input int index);
    int n;
    for (int l = 0; l < LANES; l++) begin
      n = LANES * (index % 4) + l;
      model.set_latency(0, l, n >> 1, n & 1);
      model.set_latency(1, l, 16 + (n >> 1), n & 1);
    end
  endtask

  task automatic set_seeds(input int base);
    for (int e = 0; e < 2; e++)
      for (int l = 0; l < LANES; l++) model.set_seed(e, l, base + 97 * (e * LANES + l));
  endtask

  task automatic release_resets(input int skew_us);
    #(PERIOD_PS * 4 + 1000);
    rst_a = 1'b0;
    rst_b = 1'b0;
    #(PERIOD_PS * 4);
    if (skew_us >= 0) begin
      rst_a = 1'b1;
      #(skew_us * 1_000_000);
      rst_b = 1'b1;
    end else begin
      rst_b = 1'b1;
      #(-skew_us * 1_000_000);
      rst_a = 1'b1;
    end
  endtask

  // The unknown-output test: both ends from reset, then each end reset again while the other runs.
  // Icarus runs it, as its four-state values show an unknown output, which Verilator's cannot.
  task automatic reset_only();
    set_latencies(7);
    set_seeds(700);
    release_resets(0);
    words(1000);
    rst_a = 1'b0;
    #(PERIOD_PS * 8);
    rst_a = 1'b1;
    words(500);
    rst_b = 1'b0;
    #(PERIOD_PS * 8);
    rst_b = 1'b1;
    words(500);
  endtask

  task automatic check_all_trained();
    for (int l = 0; l < LANES; l++) begin
      check_trained(0, l);
      check_trained(1, l);
      check_link_errors(0, l);
      check_link_errors(1, l);
    end
  endtask

  // CASES
  task automatic nominal(input int index, input int skew_us);
    set_latencies(index);
    set_seeds(100 + index);
    release_resets(skew_us);
    wait_all_up(TRAIN_LIMIT_US);
    words(LINK_WORDS);
    check_all_trained();
  endtask

  // Every sampling instant of both ends is moved late by the same skew, as a package moves the
  // forwarded clock against the far data.
  task automatic launch(input int index, input real skew);
    model.set_skew_ps(skew);
    nominal(index, 0);
  endtask

  // Launch k moves the instants by k eighths of a clock period. A move of k eighths less one period
  // is the same clock edge, and keeps the model's instants inside its pulse tables. Once the rx code
  // has followed the far eye, the model's skew leaves our own edge where it was against the sample,
  // while in the product the two ends' clocks have any phase. Launch k therefore also moves our edges
  // by k eighths of a UI, so that the run of one echo sign lies at eight places in the tx range.
  task automatic launch_phase(input int k);
    wait (model.loaded);
    for (int c = 0; c < PHASE_CODES; c++) model.edge_ps[c] += k * model.ui_ps / 8.0;
    launch(k, k == 0 ? 0.0 : 2.0 * model.ui_ps * (k / 8.0 - 1.0));
  endtask

  // Each end in turn is reset while both are in link, and both must train again.
  task automatic reset_in_link(input int index);
    nominal(index, 0);
    for (int e = 0; e < 2; e++) begin
      if (e == 0) rst_a = 1'b0;
      else        rst_b = 1'b0;
      #(PERIOD_PS * 8);
      rst_a = 1'b1;
      rst_b = 1'b1;
      words(64);
      check(!(|link_up_a) && !(|link_up_b), $sformatf("links stayed up after a reset of end %s (A %b, B %b)",
            e == 0 ? "A" : "B", link_up_a, link_up_b));
      wait_all_up(TRAIN_LIMIT_US);
      words(LINK_WORDS);
      check_all_trained();
    end
  endtask

  // The zero-forcing tap is moved away from zero, then the first end is told to retrain
  // and the second end follows on its lost link.
  task automatic retrain_from_tap(input int index);
    logic [31:0] codes;
    for (int l = 0; l < LANES; l++) model.set_tap_need_mv(l % 2, l, l < 4 ? 30.0 : -24.0);
    nominal(index, 0);
    for (int l = 0; l < LANES; l++)
      check(code_tap(l % 2, l) >= 8 || code_tap(l % 2, l) <= -8,
            $sformatf("%s: tap %0d before retraining is not away from zero", where(l % 2, l), code_tap(l % 2, l)));
    write_register(0, 8'h00, 32'h3);
    words(16);
    check(!(|link_up_a), $sformatf("first end still in link after a restart (%b)", link_up_a));
    wait_all_up(TRAIN_LIMIT_US);
    words(LINK_WORDS);
    check_all_trained();
  endtask

  task automatic faults();
    set_latencies(2);
    set_seeds(300);
    model.set_zq(0, 0, 1);
    model.set_zq(1, 1, 2);
    model.set_offset_mv(0, 2, 0, 40.0);
    model.set_offset_mv(1, 3, 1, -40.0);
    model.set_tap_need_mv(1, 4, 80.0);
    model.stop_clock(0, 5, 1);
    model.set_no_eye(1, 6, 1);
    model.set_tap_need_mv(0, 7, 80.0);
    release_resets(0);
    wait_bundles(TRAIN_LIMIT_US);
    // The second end cannot tell the first end's last failed adaptation from a good one, so it trains
    // its own side of lane 7 and reports the lost link once its wait for the far lock runs out.
    words(noonecho_pkg::LINK_WORDS + 256);
    check_failed(0, 0, CAL_RANGE);
    cal_fail_flagged = code_cause(0, 0) == CAL_RANGE && code_link(0, 0) == 0 && code_link(1, 0) == 0
                       && logic_a.status[0][4:0] != STATE_LINK && logic_a.status[0][4:0] != STATE_READY;
    check_failed(1, 1, CAL_RANGE);
    check_failed(0, 2, TRIM_RANGE);
    check_failed(1, 3, TRIM_RANGE);
    check_failed(1, 4, ECHO_RANGE);
    check_failed(0, 5, NO_CLOCK);
    check_failed(1, 6, NO_EYE);
    check_failed(0, 7, ECHO_RANGE);
    check_down(1, 7);
  endtask

  // Both ends take the first role: each sends bursts of PRBS7 and never hears PRBS15.
  task automatic equal_roles();
    role_b = 1'b0;
    set_latencies(3);
    set_seeds(400);
    release_resets(0);
    wait_bundles(TRAIN_LIMIT_US);
    for (int l = 0; l < LANES; l++)
      for (int e = 0; e < 2; e++) begin
        check(code_link(e, l) == 0, $sformatf("%s: link up with equal roles", where(e, l)));
        check(code_cause(e, l) == FAR_ACTIVE || code_cause(e, l) == NO_EYE,
              $sformatf("%s: cause %0d with equal roles", where(e, l), code_cause(e, l)));
      end
  endtask

  // The second end's lanes are held sending by their hold bits, so the first end never hears quiet.
  task automatic far_never_idle();
    set_latencies(4);
    set_seeds(500);
    release_resets(0);
    words(4);
    for (int l = 0; l < LANES; l++) begin
      write_register(1, lane_register(l, 4), 32'h0000_0001);
      write_register(1, lane_register(l, 1), 32'h0001_0210);
    end
    wait_bundles(TRAIN_LIMIT_US);
    for (int l = 0; l < LANES; l++) check_failed(0, l, FAR_ACTIVE);
  endtask

  // Every forwarded clock starts 5 us after the resets. The clock check fails at first, and each
  // end tries the lane again.
  task automatic late_clock();
    set_latencies(5);
    set_seeds(600);
    for (int l = 0; l < LANES; l++) begin
      model.stop_clock(0, l, 1);
      model.stop_clock(1, l, 1);
    end
    fork
      release_resets(0);
      begin
        #(PERIOD_PS * 8 + 1000 + 5_000_000);
        for (int l = 0; l < LANES; l++) begin
          model.stop_clock(0, l, 0);
          model.stop_clock(1, l, 0);
        end
      end
    join
    wait_all_up(TRAIN_LIMIT_US);
    words(LINK_WORDS);
    check_all_trained();
  endtask

  // Lane 3 of the first end loses its forwarded clock for 2 us in link. Both ends retrain that
  // lane alone, and every other lane stays in link throughout.
  int drops = 0;
  bit watch_drops = 0;

  for (genvar l = 0; l < LANES; l++) begin : drop_watch
    always @(negedge link_up_a[l] or negedge link_up_b[l])
      if (watch_drops && l != 3) drops++;
  end

  task automatic lane_drop();
    nominal(6, 0);
    watch_drops = 1;
    model.stop_clock(0, 3, 1);
    #(2_000_000);
    model.stop_clock(0, 3, 0);
    words(64);
    check(!link_up_a[3] && !link_up_b[3], $sformatf("lane 3 still in link after its clock stopped (A %b, B %b)",
          link_up_a, link_up_b));
    wait_all_up(TRAIN_LIMIT_US);
    words(LINK_WORDS);
    watch_drops = 0;
    check(drops == 0, $sformatf("%0d drops of other lanes while lane 3 retrained", drops));
    check_all_trained();
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("FAIL bench: no case (+case=NAME)");
      $finish(1);
    end
    if      (case_name == "nominal")          nominal(0, 0);
    else if (case_name == "skew_a_first")     nominal(1, 10);
    else if (case_name == "skew_b_first")     nominal(2, -10);
    else if (case_name == "skew_a_first_40")  nominal(4, 40);
    else if (case_name == "skew_b_first_40")  nominal(5, -40);
    else if (case_name == "late_clock")       late_clock();
    else if (case_name == "lane_drop")        lane_drop();
    else if (case_name == "phase_cut")        launch(5, -94.0);
    else if (case_name.substr(0, 6) == "launch_" && case_name.len() == 8 && case_name[7] >= "0" && case_name[7] <= "7")
      launch_phase(case_name[7] - "0");
    else if (case_name == "reset")            reset_only();
    else if (case_name == "reset_in_link")    reset_in_link(3);
    else if (case_name == "retrain_from_tap") retrain_from_tap(1);
    else if (case_name == "faults")           faults();
    else if (case_name == "equal_roles")      equal_roles();
    else if (case_name == "far_never_idle")   far_never_idle();
    else begin
      $display("FAIL bench: unknown case %s", case_name);
      $finish(1);
    end
    x_outputs = $countones(unknown_a) + $countones(unknown_b);
    failures += model.assertion_failures;
    $display("RESULT %s failures %0d x_outputs %0d cal_fail_flagged %0d model_assertions %0d time_us %0d",
             case_name, failures, x_outputs, cal_fail_flagged, model.assertion_failures, $time / 1_000_000);
    $finish;
  end

endmodule
