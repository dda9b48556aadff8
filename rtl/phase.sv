// Receive phase centring on the far end's PRBS, and the transmit delay trim on our own echo.
module phase
  import noonecho_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start_rx,
  input  logic              start_tx,
  input  logic              second,          // the second end's transmit sweep, after the far end's is final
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
  output logic              fail,
  output logic              low_class        // with done, a transmit sweep's chosen run is of the lower class
);

  localparam int WINDOW_WORDS = 8;
  // half the window's full agreement (each word's vote runs from -16 to +16): three bits in four agree
  localparam logic signed [9:0] CLASS_VOTES = 10'(WINDOW_WORDS * 16 / 2);

  // The receive sweep passes a code whose every word passes the far checker. The transmit sweep
  // classes each code by whether the echo's agreement with our current bit reaches half the
  // window's full agreement (three bits in four agree). Just after our own edge the echo of the
  // bit before still outweighs that of the current bit, so the agreement falls there and nowhere
  // else; it need not change its sign, since the replica cancels the edge itself. The widest run of
  // one class keeps our own edge farthest from the sampling instant. Both sweeps centre on the
  // widest run with a failing code, or a code of the other class, at each end. A run that meets an end of
  // the range is an eye cut by the range, and its centre is not the eye's.
  //
  // A bounded run narrower than a cut one is not a whole eye. It is a burst of errors inside the
  // eye, or in the transmit sweep the short run of the other class after our own edge, the worst
  // place of all. The widest run is then taken, cut or not, as it is where no run is bounded (every
  // code passes, or the range holds only one crossing). Its centre still passes, so a lane with an
  // open eye is not failed for it.
  //
  // Where the receive sweep's widest run is cut and another run meets the other end of the range, the
  // two are one eye, cut where the range ends and again a UI later (the other slicer's bit, which the
  // alignment finds). Their union is centred as if the range held one UI. At ss the rx line's range
  // exceeds a UI by up to two codes (512 ps), which the union counts twice, so two codes are taken off
  // it. At tt and ff the range is shorter than a UI (400 and 302 ps), and the union's centre then lies
  // short of the eye's, inside the wider part; the centre of the wider part alone lies farther short.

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
  // The widest run so far is kept with a flag that it is bounded. A run that grows past it takes its
  // place, and a bounded run of the same width replaces a cut one as it ends.
  logic [PHASE_BITS-1:0] probe, run_start, best_start;
  logic [PHASE_BITS:0]   run_length, best_length;
  logic                  run_sign, run_best, best_bounded;
  logic [PHASE_BITS-1:0] rx_code, tx_code;
  logic                  pass, sign, extend, bounded, take_run, take_bounded;
  logic [PHASE_BITS-1:0] next_start, last_start, centre, rx_centre;
  logic [PHASE_BITS:0]   next_length, last_length;

  // In the transmit sweep a later code moves our own edge later, so the run of the other class that
  // follows the widest run is the stretch just after our edge, where the echo of the bit before still
  // outweighs that of the current bit. Half a UI from our edge is then the centre of the widest run
  // and that following run together, not the centre of the widest run alone.
  logic                  following;
  logic [PHASE_BITS:0]   follow_length, follow_next;

  // The class of the widest run. Our current bit outweighs the bit before over most of a UI, so a
  // chosen run of the lower class means that the sweep saw no edge of our own: the reference stream
  // is a bit off the echo (the sequencer then takes the lag one bit earlier).
  logic                  best_sign, last_sign;

  // SHARED ECHO PHASE
  // Each end forwards the clock from its own clock source, so our tx code moves our data against the far
  // end's sampling instant, and that instant follows it when the far end centres on our final burst. The
  // two ends' echo phases (the sampling instant after the end's own pad edge, within a UI) then move
  // together, one later as the other moves earlier, and their sum is set by the lane and the phase of the
  // two sources. The first end takes half a UI from its own edge, so the second end's code decides where
  // the first end ends up. Where the second end's widest run is cut by the range, its centre lies up to a
  // tenth of a UI either side of half a UI, and which of two such runs it keeps can put the first end's
  // instant just after its own edge, where its echo has no null. There the second end takes the code
  // where the two phases are about equal instead: halfway between the middle code, where the first end
  // trained, and the code half a UI past its own edge nearest EDGE_AIM. Its own edge is the first code of
  // the higher class after a run of the lower. EDGE_AIM lies a fifth of a UI below the middle code, so
  // both phases land between 0.4 and 0.9 UI at tt, in the later half of the bit. SHARE_QUARTER is a
  // quarter UI in tx codes at tt (a UI is 39 codes at tt, 34 at ss and 48 at ff).
  localparam logic [PHASE_BITS-1:0] EDGE_AIM      = 24;
  localparam logic [PHASE_BITS:0]   SHARE_QUARTER = 9;
  logic [PHASE_BITS-1:0] edge_code;
  logic                  edge_found, edge_here, widest_cut, low_before;
  logic [PHASE_BITS:0]   shared_code;

  function automatic logic [PHASE_BITS-1:0] middle(input logic [PHASE_BITS-1:0] start, input logic [PHASE_BITS:0] length);
    return PHASE_BITS'(start + ((length - 1'b1) >> 1));
  endfunction

  function automatic logic [PHASE_BITS-1:0] from_aim(input logic [PHASE_BITS-1:0] code);
    return code > EDGE_AIM ? code - EDGE_AIM : EDGE_AIM - code;
  endfunction

  // The run that begins at code 0, and the receive code at the centre of the eye that both ends cut.
  logic [PHASE_BITS:0]   first_length;
  logic                  both_cut;
  logic [PHASE_BITS+1:0] union_extended, union_new;
  // the two codes that the range's excess over a UI may count twice, and the one of the centre's count
  localparam logic [PHASE_BITS+1:0] UNION_EXCESS = 3;
  logic [PHASE_BITS-1:0] union_centre;

  always_comb begin
    sign        = vote_sum + 10'(echo_vote) >= CLASS_VOTES;
    pass        = transmit || (all_good && far_good);
    extend      = run_length != '0 && pass && (!transmit || sign == run_sign);
    next_start  = extend ? run_start : probe;
    next_length = !pass ? '0 : extend ? run_length + 1'b1 : {{PHASE_BITS{1'b0}}, 1'b1};

    // the run before this code ends here, bounded below unless it began at code 0
    bounded      = run_length != '0 && !extend && run_start != '0;
    take_run     = next_length > best_length;
    take_bounded = bounded && !run_best && !best_bounded && run_length == best_length;

    last_start  = take_run ? next_start : take_bounded ? run_start : best_start;
    last_length = take_run ? next_length : best_length;
    last_sign   = take_run ? sign : take_bounded ? run_sign : best_sign;
    follow_next = take_run ? '0 : (run_best && !extend) || take_bounded ? {{PHASE_BITS{1'b0}}, 1'b1}
                : following && extend ? follow_length + 1'b1 : follow_length;
    centre      = PHASE_BITS'(last_start + ((last_length + (transmit ? follow_next : '0) - 1'b1) >> 1));
    // The receive sweep's centre, each case summed from registers, so that the echo votes, which only
    // the transmit sweep reads, stay off the path into rx_code.
    rx_centre   = take_run ? (extend ? middle(run_start, run_length + 1'b1) : probe)
                : take_bounded ? middle(run_start, best_length) : middle(best_start, best_length);

    // At the last code the run still open meets the top end: the run before it extended by this code,
    // or this code alone. The union's centre, counted from that run's start, wraps past code 63 into
    // the first run where the first run is the wider. Both sums come from registers, and the code's own
    // verdict only picks one, so that the far checker's path into rx_code stays short. The chosen run
    // is the open run where it became the widest (take_run), and otherwise the first run where it began
    // at code 0; a run that ends at this code is bounded by it.
    union_extended = (PHASE_BITS+2)'(run_length) + 1'b1 + (PHASE_BITS+2)'(first_length);
    union_new      = (PHASE_BITS+2)'(first_length) + 1'b1;
    union_centre   = extend ? PHASE_BITS'(run_start + (union_extended > UNION_EXCESS ? (union_extended - UNION_EXCESS) >> 1 : '0))
                            : PHASE_BITS'(probe + (union_new > UNION_EXCESS ? (union_new - UNION_EXCESS) >> 1 : '0));
    both_cut       = !transmit && first_length != '0 && pass && !(extend && run_start == '0)
                     && (take_run || (!take_bounded && best_start == '0));

    // The open run starts at our edge where it agrees and the run before it did not. Registers alone
    // decide it, one code late, so that the votes' path into the codes stays short.
    edge_here   = transmit && run_length != '0 && run_sign && low_before
                  && (!edge_found || from_aim(run_start) < from_aim(edge_code));
    // at most (62 + 32) / 2 + 9 = 56, inside the range
    shared_code = ((PHASE_BITS+1)'(edge_here ? run_start : edge_code) + (PHASE_BITS+1)'(PHASE_MID)) / 2 + SHARE_QUARTER;
    // at the last code the chosen run is cut where it is the open run or began at code 0
    widest_cut  = take_run || (!take_bounded && best_start == '0);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running  <= 1'b0;
      transmit <= 1'b0;
      probe    <= '0;
      {run_start, best_start, run_length, best_length, run_sign, run_best, best_bounded} <= '0;
      {following, follow_length} <= '0;
      {best_sign, low_class} <= '0;
      {edge_found, edge_code, low_before} <= '0;
      first_length <= '0;
      rx_code  <= PHASE_MID;
      tx_code  <= PHASE_MID;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;

      if (start_rx || start_tx) begin
        running     <= 1'b1;
        transmit    <= start_tx;
        probe       <= '0;
        run_length  <= '0;
        best_length <= '0;
        {following, follow_length} <= '0;
        first_length <= '0;
        edge_found   <= 1'b0;
        low_before   <= 1'b0;
      end else if (measured) begin
        if (edge_here) begin
          edge_found <= 1'b1;
          edge_code  <= run_start;
        end
        if (!extend) low_before <= run_length != '0 && !run_sign;
        if (next_start == '0 && next_length != '0) first_length <= next_length;
        follow_length <= follow_next;
        following     <= take_run ? 1'b0 : (run_best && !extend) || take_bounded ? 1'b1 : following && extend;
        run_start  <= next_start;
        run_length <= next_length;
        run_sign   <= sign;
        run_best   <= take_run || (run_best && extend);
        best_sign  <= last_sign;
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

        if (probe == PHASE_BITS'(PHASE_TOP)) begin
          running <= 1'b0;
          if (last_length == '0) begin
            fail <= 1'b1;
            if (transmit) tx_code <= PHASE_MID;
            else          rx_code <= PHASE_MID;
          end else begin
            done      <= 1'b1;
            low_class <= transmit && !last_sign;
            // an edge at the last code itself is left out
            if (transmit) tx_code <= second && widest_cut && (edge_found || edge_here) ? PHASE_BITS'(shared_code) : centre;
            else          rx_code <= both_cut ? union_centre : rx_centre;
          end
        end else begin
          probe <= probe + 1'b1;
        end
      end
    end

  // ACQUISITION
  // While the lane listens for the far end, the receive code takes the middle code and the code a
  // quarter of the range below it in turns of 32 words. The two lie 0.3 to 0.65 UI apart at every
  // corner, so the far data's crossing cannot close both, and the far checker locks wherever the
  // launch phase puts the eye.
  logic [PHASE_BITS-1:0] listen_code;

  assign listen_code = alternate ? PHASE_MID - PHASE_MID / 2 : PHASE_MID;

  // The swept code drives its clock while the sweep runs.
  assign rx_phase = running && !transmit ? probe : acquire ? listen_code : rx_code;
  assign tx_phase = running && transmit  ? probe : tx_code;
  assign rx_write = ((running || done || fail) && !transmit) || acquire;
  assign tx_write = (running || done || fail) && transmit;

endmodule
