// Replays the transistor lane's own bits through the link model, noiseless, and prints its eye or its echo.
`timescale 1ps/1ps
module replay;

  localparam int LANES = 1;
  localparam int PHASE_BITS = 6;
  localparam int BALANCE_BITS = 7;
  localparam int HALF_PERIOD_PS = 4000;
  localparam int FLIGHT_BITS = 16;
  localparam int CHUNK = 64;
  localparam int MAX_BITS = 768;
  localparam int MAX_AGGRESSORS = 4;
  localparam int XTALK_PRE = 2;
  localparam int XTALK_POST = 14;
  localparam int STREAM = 1024;

  // REPLAY FILE
  integer near_seed, far_seed, own_offset, first, count, parity;
  integer balance, tap, trim_even, trim_odd, rx_phase, tx_phase;
  integer far_active, aggressors;
  logic labels [0:MAX_BITS-1];
  // the bench's neighbours: NEXT or FEXT pulse, PRBS order and seed, launch after the far bit
  bit aggressor_next [0:MAX_AGGRESSORS-1];
  integer aggressor_order [0:MAX_AGGRESSORS-1];
  integer aggressor_seed [0:MAX_AGGRESSORS-1];
  real aggressor_launch_ps [0:MAX_AGGRESSORS-1];

  task automatic read_replay();
    string file, key;
    integer fd, status, value;
    if (!$value$plusargs("bits=%s", file)) $fatal(1, "replay: no +bits=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "replay: cannot open %s", file);
    status = $fscanf(fd, "near_seed %d far_seed %d own_offset %d first %d count %d parity %d ", near_seed, far_seed,
                     own_offset, first, count, parity);
    if (status != 6) $fatal(1, "replay: %s has no seed, offset and window line", file);
    status = $fscanf(fd, "balance %d tap %d trim_even %d trim_odd %d rx_phase %d tx_phase %d ", balance, tap, trim_even,
                     trim_odd, rx_phase, tx_phase);
    if (status != 6) $fatal(1, "replay: %s has no code line", file);
    status = $fscanf(fd, "far %d aggressors %d ", far_active, aggressors);
    if (status != 2 || (far_active != 0 && far_active != 1) || aggressors < 0 || aggressors > MAX_AGGRESSORS)
      $fatal(1, "replay: %s has no far and aggressor line", file);
    for (int a = 0; a < aggressors; a++) begin
      status = $fscanf(fd, "%s %d %d %f ", key, aggressor_order[a], aggressor_seed[a], aggressor_launch_ps[a]);
      if (status != 4 || (key != "next" && key != "fext") || (aggressor_order[a] != 7 && aggressor_order[a] != 15)
          || aggressor_seed[a] <= 0 || aggressor_seed[a] >= (1 << aggressor_order[a]))
        $fatal(1, "replay: aggressor %0d of %s unreadable", a, file);
      aggressor_next[a] = key == "next";
    end
    if (count < 16 || count > MAX_BITS || first < 0 || first + count + FLIGHT_BITS > 900)
      $fatal(1, "replay: window of %0d bits from %0d does not fit", count, first);
    status = $fscanf(fd, "%s ", key);
    if (status != 1 || key != "labels") $fatal(1, "replay: %s has no labels line", file);
    for (int i = 0; i < count; i++) begin
      status = $fscanf(fd, "%1d", value);
      if (status != 1 || (value != 0 && value != 1)) $fatal(1, "replay: label %0d of %0d unreadable", i, count);
      labels[i] = value;
    end
    status = $fscanf(fd, " %s", key);
    if (status == 1) $fatal(1, "replay: text after the labels (%s)", key);
    $fclose(fd);
  endtask

  // PRBS AS noonecho.prbs MAKES IT
  // The register holds the last bits sent, the newest in bit 0.
  logic own_stream [0:126];
  logic far_stream [0:STREAM-1];
  logic aggressor_stream [0:MAX_AGGRESSORS*STREAM-1];

  task automatic make_streams();
    integer state, value;
    state = near_seed;
    for (int k = 0; k < 127; k++) begin
      value = ((state >> 6) ^ (state >> 5)) & 1;
      state = ((state << 1) | value) & 8'h7f;
      own_stream[k] = value;
    end
    state = far_seed;
    for (int k = 0; k < STREAM; k++) begin
      value = ((state >> 14) ^ (state >> 13)) & 1;
      state = ((state << 1) | value) & 16'h7fff;
      far_stream[k] = value;
    end
    for (int a = 0; a < aggressors; a++) begin
      state = aggressor_seed[a];
      for (int k = 0; k < STREAM; k++) begin
        value = ((state >> (aggressor_order[a] - 1)) ^ (state >> (aggressor_order[a] - 2))) & 1;
        state = ((state << 1) | value) & ((1 << aggressor_order[a]) - 1);
        aggressor_stream[a * STREAM + k] = value;
      end
    end
  endtask

  // The bench's neighbours at far bit j's sampling instant. A neighbour holds its first bit before it
  // starts, which adds nothing through the coupling's pulse.
  function automatic real crosstalk_mv(input integer j);
    real sum, time_ps;
    integer n;
    sum = 0.0;
    for (int a = 0; a < aggressors; a++)
      for (int m = -XTALK_PRE; m <= XTALK_POST; m++) begin
        n = j - m < 0 ? 0 : j - m;
        time_ps = model.folded_ps[rx_phase] - aggressor_launch_ps[a] + m * model.ui_ps;
        sum += (aggressor_next[a] ? model.pulse_next(time_ps) : model.pulse_fext(time_ps)) / 2.0
               * (aggressor_stream[a * STREAM + n] ? 1.0 : -1.0);
      end
    return sum;
  endfunction

  // PRBS7 repeats every 127 bits, so an index before the stream's start reads its continuation.
  function automatic logic own_bit(input integer index);
    return own_stream[((index % 127) + 127) % 127];
  endfunction

  // MODEL
  logic clk_a = 1'b0, clk_b = 1'b0;
  logic [LANES-1:0][15:0] tx_word_a = '0, tx_word_b = '0, rx_word_a, rx_word_b;
  logic [LANES-1:0] idle = '0, far_idle = '0, cal_select = '0, tap_sign, compare_a, compare_b, word_clock_a, word_clock_b;
  logic [LANES-1:0][4:0] pu = 5'd16, pd = 5'd16, tap_code;
  logic [LANES-1:0][BALANCE_BITS-1:0] balance_code;
  logic [LANES-1:0][PHASE_BITS-1:0] rx_code, tx_code;
  logic [LANES-1:0][5:0] even_code, odd_code;

  link_model #(.LANES(LANES), .PHASE_BITS(PHASE_BITS), .BALANCE_BITS(BALANCE_BITS)) model (
    .clk_a, .clk_b,
    .tx_word_a, .idle_a(idle), .pu_a(pu), .pd_a(pd), .balance_a(balance_code), .tap_sign_a(tap_sign), .tap_a(tap_code),
    .trim_even_a(even_code), .trim_odd_a(odd_code), .rx_phase_a(rx_code), .tx_phase_a(tx_code),
    .cal_select_pd_a(cal_select), .cal_compare_a(compare_a), .rx_word_clock_a(word_clock_a), .rx_word_a,
    .tx_word_b, .idle_b(far_idle), .pu_b(pu), .pd_b(pd), .balance_b(balance_code), .tap_sign_b(tap_sign), .tap_b(tap_code),
    .trim_even_b(even_code), .trim_odd_b(odd_code), .rx_phase_b(rx_code), .tx_phase_b(tx_code),
    .cal_select_pd_b(cal_select), .cal_compare_b(compare_b), .rx_word_clock_b(word_clock_b), .rx_word_b
  );

  // Word w of each end is the one on its port at that end's w-th clock edge. Our bit k meets far bit
  // k - 16, and the lane's own bit at far bit j is own_offset bits later in our stream.
  task automatic load_words(input integer word);
    logic [15:0] near, far;
    for (int i = 0; i < 16; i++) begin
      near[i] = own_bit(16 * word + i - FLIGHT_BITS + own_offset);
      far[i] = far_stream[16 * word + i];
    end
    tx_word_a[0] <= near;
    tx_word_b[0] <= far;
  endtask

  // RUN
  initial begin
    integer words, j, slicer, done, size;
    real y;
    real low_one [0:1];
    real high_zero [0:1];
    real eye [0:1];
    real echo [0:1];
    read_replay();
    make_streams();
    far_idle[0] = !far_active;
    balance_code[0] = balance;
    tap_sign[0] = tap < 0;
    tap_code[0] = tap < 0 ? -tap : tap;
    even_code[0] = trim_even;
    odd_code[0] = trim_odd;
    rx_code[0] = rx_phase;
    tx_code[0] = tx_phase;
    model.set_noise(0.0, 0.0);
    model.set_latency(0, 0, 0, parity);
    for (int s = 0; s < 2; s++) begin
      low_one[s] = 1.0e9;
      high_zero[s] = -1.0e9;
      echo[s] = -1.0;
    end

    // bits through the model, until the window's last far bit and its neighbours are held
    words = (first + count + FLIGHT_BITS + 8) / 16 + 2;
    load_words(0);
    for (int w = 1; w <= words; w++) begin
      #(HALF_PERIOD_PS) clk_a = 1'b1;
      clk_b = 1'b1;
      #1 load_words(w);
      #(HALF_PERIOD_PS - 1) clk_a = 1'b0;
      clk_b = 1'b0;
    end

    // noiseless samples of the window
    model.refresh_cursors(0, 0, 0.0);
    done = 0;
    while (done < count) begin
      size = count - done < CHUNK ? count - done : CHUNK;
      model.sample_inputs(0, 0, first + done + FLIGHT_BITS, size, 0);
      for (int i = 0; i < size; i++) begin
        j = first + done + i;
        y = model.input_buffer[i] + crosstalk_mv(j);
        slicer = (j + parity) & 1;
        if ((y < 0.0 ? -y : y) > echo[slicer]) echo[slicer] = y < 0.0 ? -y : y;
        if (labels[done + i] && y < low_one[slicer]) low_one[slicer] = y;
        if (!labels[done + i] && y > high_zero[slicer]) high_zero[slicer] = y;
      end
      done += size;
    end
    // far end silent: the largest input at either slicer, as the lane's echo is measured
    if (!far_active) begin
      if (echo[0] < 0.0 || echo[1] < 0.0) $fatal(1, "replay: a slicer took no sample");
      $display("model_echo_even_mv = %0.3f", echo[0]);
      $display("model_echo_odd_mv = %0.3f", echo[1]);
      $display("model_echo_mv = %0.3f", echo[0] > echo[1] ? echo[0] : echo[1]);
    end
    else begin
      for (int s = 0; s < 2; s++) begin
        if (low_one[s] > 1.0e8 || high_zero[s] < -1.0e8) $fatal(1, "replay: slicer %0d saw only ones or only zeros", s);
        eye[s] = low_one[s] - high_zero[s];
      end
      $display("model_eye_even_mv = %0.3f", eye[0]);
      $display("model_eye_odd_mv = %0.3f", eye[1]);
      $display("model_eye_mv = %0.3f", eye[0] < eye[1] ? eye[0] : eye[1]);
    end
    $display("replay_bits = %0d", count);
    $display("model_assertions = %0d", model.assertion_failures);
    $finish;
  end

endmodule
