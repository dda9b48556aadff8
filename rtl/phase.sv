// Receive phase centring on the far end's PRBS, and the transmit delay trim on our own echo.
module phase
  import noonecho_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start_rx,
  input  logic              start_tx,
  input  logic              halve,           // the transmit sweep moves half way to the centre of our code's run
  input  logic [PHASE_BITS-1:0] present_tx,  // the lane's tx code before the sweep
  input  logic              acquire,         // the lane waits for the far end's PRBS
  input  logic              alternate,       // toggles every 32 words
  input  logic              rx_valid,
  input  logic              far_good,        // last word passed the far checker, a word late
  input  logic signed [5:0] echo_vote,       // last word's agreement with our current bit, a word late
  output logic [PHASE_BITS-1:0] rx_phase,
  output logic [PHASE_BITS-1:0] tx_phase,
  output logic              rx_write,        // rx_phase is the lane's
  output logic              tx_write,        // tx_phase is the lane's
  output logic              done,
  output logic              fail
);

  localparam int WINDOW_WORDS = 8;
  localparam int EARLY_CODES  = 1;              // the receive code this far before the run's centre

  // The receive sweep passes a code whose every word passes the far checker. Its 64 codes go round
  // one clock period, so the passing runs lie on a circle, and a run through code 63 goes on at code
  // 0. The circle holds two runs one UI apart, the same instants with the slicers swapped, and
  // either will do. Of equal widest runs the one found first from code 0 is kept, a run across the
  // wrap counting as found last.
  //
  // A circle on which every code passes shows no crossing of the far data, which an eye narrower
  // than one UI cannot give. The checker then passes words that are not the far data's (a stuck or
  // looped input), so the sweep fails like one with no passing code, and the lane retries.
  //
  // The transmit sweep classes each code by whether the echo's agreement with our current bit
  // reaches half the window's votes. It falls near our own edge and holds for most of the UI
  // elsewhere, so the widest run of one class is centred. At ff the agreement may dip near our edge
  // without changing its sign, so the sign alone can miss the edge. Its range is a line, not a circle. A run that spans the whole range has seen
  // no edge and fails. A widest run cut by an end of the range is placed TX_HALF_UI_CODES from its
  // bounded end, as the range holds no second crossing of that kind to measure a UI by.

  // WINDOW
  // far_good and echo_vote come registered from their words, so the valid flag is delayed to match.
  logic [4:0]        timer;
  logic              all_good;
  logic signed [9:0] vote_sum;
  logic              running, transmit, measured, valid_word;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) valid_word <= 1'b0;
    else        valid_word <= rx_valid;

  assign measured = running && valid_word && timer == 5'(SETTLE_WORDS + WINDOW_WORDS - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer    <= '0;
      all_good <= 1'b1;
      vote_sum <= '0;
    end else if (start_rx || start_tx || !running || measured) begin
      timer    <= '0;
      all_good <= 1'b1;
      vote_sum <= '0;
    end else if (valid_word) begin
      timer <= timer + 5'd1;
      if (timer >= 5'(SETTLE_WORDS)) begin
        all_good <= all_good && far_good;
        vote_sum <= vote_sum + 10'(echo_vote);
      end
    end

  // SWEEP
  // A code's pass and sign are registered as its window ends, and its run is updated a clock later,
  // because the far checker's result comes through the lane multiplexer and the run's sums would not
  // fit behind it in one clock. The probe moves on at once, so the next window settles as before.
  // The widest run so far is kept with a flag that it is bounded. A run that grows past it takes its
  // place, and in the transmit sweep a bounded run of the same width replaces a cut one as it ends.
  // head_length counts the passing codes from code 0, for the receive run across the wrap. After
  // the last code, one clock joins that run to the run through code 63, and the next takes the
  // centre, so that no sum follows another within a clock.
  localparam int CODES = PHASE_TOP + 1;
  localparam logic [PHASE_BITS:0] HALF_UI = (PHASE_BITS + 1)'(TX_HALF_UI_CODES);

  logic [PHASE_BITS-1:0] probe, code, run_start, best_start;
  logic [PHASE_BITS:0]   run_length, best_length, head_length;
  logic                  run_sign, run_best, best_bounded, update, joining, ending;
  logic [PHASE_BITS-1:0] rx_code, tx_code;
  logic                  pass, sign, extend, bounded, take_run, take_bounded, wrap, whole, cut_low, cut_high;
  logic [PHASE_BITS-1:0] next_start, centre;
  logic [PHASE_BITS:0]   next_length, wrap_length, high_code;

  // HALF MOVE
  // With each end's clock from its own source, the two ends' times from their own edge to their sample
  // add up to what the channel leaves, since our tx move moves the far end's sample with our data. The
  // first end, once centred on the second end's final burst, moves half way from its code to the centre
  // of the run that holds it, which leaves both ends the same time from edge to sample. Where the far
  // data keeps its place against the forwarded clock our code is still that run's centre, and the move
  // is nothing.
  logic [PHASE_BITS-1:0] start_code, home_start, home_centre;
  logic [PHASE_BITS:0]   home_length, home_high, halfway;
  logic                  run_home, next_home;

  always_comb begin
    extend      = run_length != '0 && pass && (!transmit || sign == run_sign);
    next_start  = extend ? run_start : code;
    next_length = !pass ? '0 : extend ? run_length + 1'b1 : {{PHASE_BITS{1'b0}}, 1'b1};

    // the run before this code ends here, bounded below unless it began at code 0
    bounded      = run_length != '0 && !extend && run_start != '0;
    take_run     = next_length > best_length;
    take_bounded = transmit && bounded && !run_best && !best_bounded && run_length == best_length;

    // after the last code, the receive run through it joins the run from code 0
    whole       = run_length == (PHASE_BITS + 1)'(CODES);
    wrap_length = run_length + head_length;
    wrap        = !transmit && !whole && run_length != '0 && head_length != '0 && wrap_length > best_length;

    // a cut transmit run is placed from its bounded end
    cut_low   = transmit && best_start == '0;
    cut_high  = transmit && (PHASE_BITS + 1)'(best_start) + best_length == (PHASE_BITS + 1)'(CODES);
    high_code = {1'b0, best_start} + HALF_UI - 1'b1;
    if (cut_low)
      centre = best_length > HALF_UI ? PHASE_BITS'(best_length - HALF_UI) : '0;
    else if (cut_high)
      centre = high_code > (PHASE_BITS + 1)'(PHASE_TOP) ? PHASE_BITS'(PHASE_TOP) : PHASE_BITS'(high_code);
    else
      centre = PHASE_BITS'(best_start + ((best_length - 1'b1) >> 1));

    // the run that holds our code, placed like the widest run
    next_home = code == start_code || (extend && run_home);
    home_high = {1'b0, home_start} + HALF_UI - 1'b1;
    if (home_start == '0 && home_length != (PHASE_BITS + 1)'(CODES))
      home_centre = home_length > HALF_UI ? PHASE_BITS'(home_length - HALF_UI) : '0;
    else if ((PHASE_BITS + 1)'(home_start) + home_length == (PHASE_BITS + 1)'(CODES))
      home_centre = home_high > (PHASE_BITS + 1)'(PHASE_TOP) ? PHASE_BITS'(PHASE_TOP) : PHASE_BITS'(home_high);
    else
      home_centre = PHASE_BITS'(home_start + ((home_length - 1'b1) >> 1));
    halfway = ({1'b0, start_code} + {1'b0, home_centre}) >> 1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running  <= 1'b0;
      transmit <= 1'b0;
      probe    <= '0;
      {code, pass, sign, update, joining, ending} <= '0;
      {run_start, best_start, run_length, best_length, head_length, run_sign, run_best, best_bounded} <= '0;
      {start_code, home_start, home_length, run_home} <= '0;
      rx_code  <= PHASE_MID;
      tx_code  <= PHASE_MID;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else begin
      done    <= 1'b0;
      fail    <= 1'b0;
      update  <= measured && !(start_rx || start_tx);
      joining <= update && code == PHASE_BITS'(PHASE_TOP) && !(start_rx || start_tx);
      ending  <= joining && !(start_rx || start_tx);

      if (start_rx || start_tx) begin
        running     <= 1'b1;
        transmit    <= start_tx;
        probe       <= '0;
        run_length  <= '0;
        best_length <= '0;
        head_length <= '0;
        start_code  <= present_tx;
        home_start  <= present_tx;
        home_length <= {{PHASE_BITS{1'b0}}, 1'b1};
        run_home    <= 1'b0;
      end else if (measured) begin
        pass <= transmit || (all_good && far_good);
        sign <= vote_sum + 10'(echo_vote) >= 10'sd64;
        code <= probe;
        if (probe != PHASE_BITS'(PHASE_TOP)) probe <= probe + 1'b1;
      end else if (update) begin
        run_home   <= next_home;
        if (run_home && !extend && run_length != '0) begin
          home_start  <= run_start;
          home_length <= run_length;
        end
        run_start  <= next_start;
        run_length <= next_length;
        run_sign   <= sign;
        run_best   <= take_run || (run_best && extend);
        if (pass && head_length == (PHASE_BITS + 1)'(code)) head_length <= head_length + 1'b1;
        if (take_run) begin
          best_start   <= next_start;
          best_length  <= next_length;
          best_bounded <= 1'b0;
        end else if (bounded && run_best) begin
          best_bounded <= 1'b1;
        end else if (take_bounded) begin
          best_start   <= run_start;
          best_bounded <= 1'b1;
        end
      end else if (joining) begin
        if (run_home) begin
          home_start  <= run_start;
          home_length <= run_length;
        end
        if (wrap) begin
          best_start  <= run_start;
          best_length <= wrap_length;
        end
      end else if (ending) begin
        running <= 1'b0;
        if (best_length == '0 || whole) begin
          fail <= 1'b1;
          if (transmit) tx_code <= PHASE_MID;
          else          rx_code <= PHASE_MID;
        end else begin
          done <= 1'b1;
          if (transmit) tx_code <= halve ? PHASE_BITS'(halfway) : centre;
          else          rx_code <= centre - PHASE_BITS'(EARLY_CODES);
        end
      end
    end

  // ACQUISITION
  // While the lane listens for the far end, the receive code takes the middle code and the code a
  // quarter of the circle below it in turns of 32 words. An interpolator places codes 16 and 32
  // exactly half a UI apart at every corner, so the far data's crossing closes both only if the
  // checker's eye is narrower than half a UI, and the far checker locks wherever the launch phase
  // puts the eye.
  logic [PHASE_BITS-1:0] listen_code;

  assign listen_code = alternate ? PHASE_MID - PHASE_MID / 2 : PHASE_MID;

  // The swept code drives its clock while the sweep runs.
  assign rx_phase = running && !transmit ? probe : acquire ? listen_code : rx_code;
  assign tx_phase = running && transmit  ? probe : tx_code;
  assign rx_write = ((running || done || fail) && !transmit) || acquire;
  assign tx_write = (running || done || fail) && transmit;

endmodule
