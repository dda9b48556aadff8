// Training steps of the lane in turn, and the hand-over between the two ends.
module sequencer
  import noonecho_pkg::*;
#(parameter int LANES = 8) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             role,
  input  logic             enable,
  input  logic             restart,
  input  logic [LANES-1:0] need,          // lanes not trained and not held
  input  logic             linked,        // a lane is in link
  // THE LANE IN TRAINING
  input  logic             rx_valid,
  input  logic [3:0]       write_seen,
  input  logic             lock7,
  input  logic             lock15,
  input  logic             cal_done,   cal_fail,
  input  logic             trim_done,  trim_fail,
  input  logic             phase_done, phase_fail,
  input  logic             align_done, align_fail, beyond_tap,
  input  logic             low_class,     // with phase_done, the TX sweep saw no edge of our own
  input  logic             echo_done,  echo_fail,
  output logic [2:0]       active,
  output logic             start_lane,
  output logic             start_cal,
  output logic             start_trim,
  output logic             start_rx_sweep,
  output logic             start_tx_sweep,
  output logic             start_align,
  output logic             realign,       // with start_align: take the found lag one bit earlier
  output logic             start_echo,
  output logic             send,
  output logic             acquire,       // the lane listens for the far end's PRBS
  output logic             trained,       // the active lane is trained
  output logic             failed,        // the active lane failed with cause
  output logic [3:0]       cause,
  output logic             bundle_up,     // every lane has had its attempt since reset or restart
  output logic [4:0]       state
);

  // TIME-OUTS IN WORDS
  localparam int STEP_LIMIT     = 2048;
  localparam int WAIT_LIMIT     = 4096;
  localparam int CLOCK_WINDOW   = 64;
  // Our own PRBS is still locked for a few words after we stop sending.
  localparam int OWN_BLIND      = SETTLE_WORDS + 8;
  // FINAL BURST
  // Each end forwards the clock from its own clock source, so a far lane's tx code moves its data and
  // not the clock. Once an end's tx code is final it goes quiet for FINAL_GAP_WORDS and sends a final
  // burst, on which the other end centres its rx code again. While the far end sweeps its tx code,
  // its data's crossing passes our sampling instant and the lock drops for less than LOSS_WORDS. A far
  // end that fails and starts over stays quiet for longer than RESTART_WORDS: its pause, clock and
  // quiet checks take 384 words, and its calibration and trim several hundred more.
  localparam int LOSS_WORDS      = 384;
  localparam int FINAL_GAP_WORDS = 512;
  localparam int RESTART_WORDS   = 768;
  // An end that waits for the other's training allows WAIT_LIMIT for its quiet check and trim, and from
  // when it is first heard, a step limit each for its alignment, TX sweep and echo adaptation, two
  // quiet checks, and the gap and final burst after them. A second TX sweep after the lag is taken one
  // bit earlier fits in the same allowance: an alignment takes about 1,100 words and a sweep 1,152, and
  // the echo adaptation about 1,300 at most on the model, against three step limits of 2,048. The word
  // timer has 13 bits, and FINISH_LIMIT must stay under 8,192.
  localparam int FINISH_LIMIT    = 3 * STEP_LIMIT + 2 * QUIET_WORDS + FINAL_GAP_WORDS + BURST_WORDS;

  logic             far_lock, own_lock, any_lock;
  logic [12:0]      timer;
  logic [13:0]      lane_timer;
  logic [11:0]      quiet_timer;
  logic [10:0]      quiet_count;
  logic [2:0]       bursts;
  logic [6:0]       edges;
  logic [3:0]       last_seen, seen_step;
  logic             entered, appeared, stopped, recentre;
  logic             aligned_once;  // the first alignment and TX sweep of this attempt are done
  logic [4:0]       next;
  logic [3:0]       next_cause;
  logic [LANES-1:0] pending, waiting, need_last;
  logic [2:0]       first_waiting;
  logic             lane_done;

  assign far_lock  = role ? lock7 : lock15;
  assign own_lock  = role ? lock15 : lock7;
  assign any_lock  = lock7 || lock15;
  assign seen_step = write_seen - last_seen;
  assign waiting   = pending & need;

  always_comb begin
    first_waiting = '0;
    for (int l = LANES - 1; l >= 0; l--)
      if (waiting[l]) first_waiting = 3'(l);
  end

  // NEXT STATE
  always_comb begin
    next       = state;
    next_cause = CAUSE_NONE;
    lane_done  = 1'b0;

    case (state)
      STATE_OFF:
        if (enable) next = STATE_SELECT;

      STATE_SELECT:
        if (|waiting) next = STATE_CAL;

      STATE_CAL:
        if (cal_fail || timer == 13'(STEP_LIMIT)) begin
          next       = STATE_RETRY;
          next_cause = CAUSE_CAL_RANGE;
        end else if (cal_done) next = STATE_CLOCK;

      // Exactly one received word-clock edge for each of our own words.
      STATE_CLOCK:
        if (timer == 13'(CLOCK_WINDOW)) begin
          if (edges >= 7'(CLOCK_WINDOW - 1) && edges <= 7'(CLOCK_WINDOW + 1)) next = STATE_QUIET;
          else begin
            next       = STATE_RETRY;
            next_cause = CAUSE_NO_CLOCK;
          end
        end

      STATE_QUIET:
        if (quiet_count == 11'(QUIET_WORDS)) next = STATE_TRIM;
        else if (quiet_timer == 12'(STEP_LIMIT)) begin
          next       = STATE_RETRY;
          next_cause = CAUSE_FAR_ACTIVE;
        end

      // A far end that starts sending during the trim sends the lane back to the quiet check.
      STATE_TRIM:
        if (trim_fail || timer == 13'(STEP_LIMIT)) begin
          next       = STATE_RETRY;
          next_cause = CAUSE_TRIM_RANGE;
        end else if (any_lock) next = STATE_QUIET;
        else if (trim_done) next = recentre ? STATE_ALIGN : role ? STATE_WAIT_BURST : STATE_BURST;

      STATE_BURST:
        if (timer == 13'(BURST_WORDS - 1)) next = STATE_LISTEN;

      STATE_LISTEN:
        if (far_lock) next = STATE_PHASE_RX;
        else if (own_lock && timer >= 13'(OWN_BLIND)) begin
          next       = STATE_RETRY;
          next_cause = CAUSE_FAR_ACTIVE;
        end else if (timer == 13'(GAP_WORDS - 1)) begin
          if (bursts == 3'(BURSTS)) begin
            next       = STATE_RETRY;
            next_cause = CAUSE_NO_EYE;
          end else next = STATE_BURST;
        end

      STATE_WAIT_BURST:
        if (far_lock) next = STATE_PHASE_RX;
        else if (own_lock && timer >= 13'(OWN_BLIND)) begin
          next       = STATE_RETRY;
          next_cause = CAUSE_FAR_ACTIVE;
        end else if (timer == 13'(WAIT_LIMIT)) begin
          next       = STATE_RETRY;
          next_cause = CAUSE_NO_EYE;
        end

      STATE_PHASE_RX:
        if (phase_fail || timer == 13'(STEP_LIMIT)) begin
          next       = STATE_RETRY;
          next_cause = CAUSE_NO_EYE;
        end else if (phase_done) next = STATE_FAR_STOP;

      // After the far end's final burst the second end trains its echo, and the first end adapts its
      // echo again at its new sampling instant.
      STATE_FAR_STOP:
        if (quiet_count == 11'(QUIET_WORDS))
          next = role ? (recentre ? STATE_QUIET : STATE_ANSWER) : (recentre ? STATE_ECHO : STATE_ALIGN);
        else if (timer == 13'(STEP_LIMIT)) begin
          next       = STATE_RETRY;
          next_cause = CAUSE_FAR_ACTIVE;
        end

      STATE_ANSWER:
        if (timer == 13'(BURST_WORDS - 1)) next = STATE_WAIT_FIRST;

      // A first end that stays quiet for RESTART_WORDS has failed its adaptation and started over.
      STATE_WAIT_FIRST:
        if (stopped && far_lock) next = STATE_PHASE_RX;
        else if ((appeared && quiet_count == 11'(RESTART_WORDS)) || timer == 13'(appeared ? FINISH_LIMIT : WAIT_LIMIT)) begin
          next       = STATE_RETRY;
          next_cause = CAUSE_TIMEOUT;
        end

      // The first end waits for the second end's final burst, and one that stays quiet for RESTART_WORDS
      // has ended its attempt without it. The second end waits for the first end's echo adaptation at
      // its new sampling instant, so that both ends start the next lane together.
      STATE_HANDOVER:
        if (!role && stopped && far_lock) next = STATE_PHASE_RX;
        else if (appeared && quiet_count == 11'(role ? QUIET_WORDS : RESTART_WORDS)) begin
          next      = STATE_SELECT;
          lane_done = 1'b1;
        end else if (timer == 13'(appeared ? FINISH_LIMIT : WAIT_LIMIT)) begin
          next       = STATE_RETRY;
          next_cause = CAUSE_TIMEOUT;
        end

      // The alignment runs at the middle tx code, where a tap_data edge may still settle at the
      // sampling instant and give a lag one bit late; the TX sweep then sees no edge of our own and
      // keeps a run of the lower class. The lane then takes the lag one bit earlier and sweeps again,
      // once an attempt. A second search would hold our data for a whole search at a code that the
      // far end does not sample well, where it would take the lost lock for our final gap.
      STATE_ALIGN:
        if (align_fail || timer == 13'(STEP_LIMIT)) begin
          next       = STATE_RETRY;
          next_cause = align_fail && beyond_tap ? CAUSE_ECHO_RANGE : CAUSE_ALIGNMENT;
        end else if (align_done) next = STATE_TX_SWEEP;

      STATE_TX_SWEEP:
        if (phase_fail || timer == 13'(STEP_LIMIT)) begin
          next       = STATE_RETRY;
          next_cause = CAUSE_TIMEOUT;
        end else if (phase_done) next = low_class && !aligned_once ? STATE_ALIGN : STATE_ECHO;

      STATE_ECHO:
        if (echo_fail || timer == 13'(STEP_LIMIT)) begin
          next       = STATE_RETRY;
          next_cause = CAUSE_ECHO_RANGE;
        end else if (echo_done) next = role || !recentre ? STATE_FINAL_GAP : STATE_PAUSE;

      // The first end stays quiet after its last echo adaptation, so that the second end sees it stop
      // before both leave the lane.
      STATE_PAUSE:
        if (timer == 13'(PAUSE_WORDS - 1)) begin
          next      = STATE_SELECT;
          lane_done = 1'b1;
        end

      STATE_FINAL_GAP:
        if (timer == 13'(FINAL_GAP_WORDS - 1)) next = STATE_FINAL;

      STATE_FINAL:
        if (timer == 13'(BURST_WORDS - 1)) next = STATE_HANDOVER;

      // A failed lane tries again from calibration after a pause, until it has failed for longer
      // than both ends give one lane. It is then set aside and tried again once the rest is trained.
      STATE_RETRY:
        if (timer == 13'(RETRY_WORDS - 1)) next = lane_timer >= 14'(ASIDE_WORDS) ? STATE_SELECT : STATE_CAL;

      default: next = STATE_SELECT;
    endcase

    // A lane whose hold bit is set while it trains is left as written.
    if (state != STATE_OFF && state != STATE_SELECT && !need[active]) next = STATE_SELECT;
    if (restart) next = STATE_SELECT;
    if (!enable) next = STATE_OFF;
  end

  // STATE AND COUNTERS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= STATE_OFF;
      active      <= '0;
      pending     <= '1;
      need_last   <= '0;
      bundle_up   <= 1'b0;
      trained     <= 1'b0;
      failed      <= 1'b0;
      cause       <= CAUSE_NONE;
      entered     <= 1'b0;
      timer       <= '0;
      lane_timer  <= '0;
      quiet_timer <= '0;
      quiet_count <= '0;
      bursts      <= '0;
      edges       <= '0;
      last_seen   <= '0;
      appeared    <= 1'b0;
      stopped     <= 1'b0;
      recentre    <= 1'b0;
      aligned_once <= 1'b0;
    end else begin
      state     <= next;
      entered   <= next != state || restart;
      last_seen <= write_seen;
      trained   <= lane_done && !restart && enable;
      failed    <= next == STATE_RETRY && state != STATE_RETRY && !restart && enable;
      if (next == STATE_RETRY && state != STATE_RETRY) cause <= next_cause;

      need_last <= need;
      if (next != state) timer <= '0;
      // lanes that drop out together start one pass, after the last of them
      else if (state == STATE_SELECT && |(need & ~need_last)) timer <= '0;
      // the other end's own steps start when it is first heard
      else if ((state == STATE_WAIT_FIRST || state == STATE_HANDOVER) && far_lock && !appeared) timer <= '0;
      else if (timer != '1) timer <= timer + 13'd1;

      // LANE ORDER
      // Both ends take the lanes in the same order. A pass ends when every lane has been trained
      // or set aside, and lanes that still need training start the next pass after a pause.
      if (state == STATE_SELECT && next == STATE_CAL) begin
        active     <= first_waiting;
        lane_timer <= '0;
      end else if (lane_timer != '1) lane_timer <= lane_timer + 14'd1;

      if (restart || !enable) begin
        pending   <= '1;
        bundle_up <= 1'b0;
      end else begin
        if (lane_done) pending[active] <= 1'b0;
        if (state == STATE_RETRY && next == STATE_SELECT) pending[active] <= 1'b0;
        // With no lane left in link, as after the far end's reset, the next pass trains a new bundle.
        if (state == STATE_SELECT && !(|waiting)) begin
          bundle_up <= 1'b1;
          if (|need && !(|(need & ~need_last)) && timer >= 13'(PAUSE_WORDS)) begin
            pending <= need;
            if (!linked) bundle_up <= 1'b0;
          end
        end
      end

      if (next != state || any_lock) quiet_count <= '0;
      else if (rx_valid && quiet_count != '1) quiet_count <= quiet_count + 11'd1;

      if (next == STATE_QUIET && state != STATE_QUIET && state != STATE_TRIM) quiet_timer <= '0;
      else if (quiet_timer != '1) quiet_timer <= quiet_timer + 12'd1;

      // edges is read in the clock check alone, so it is held at zero outside it
      if (state != STATE_CLOCK) edges <= '0;
      else                      edges <= edges + 7'(seen_step);

      if (state == STATE_CAL)                         bursts <= '0;
      else if (next == STATE_BURST && state != STATE_BURST) bursts <= bursts + 3'd1;

      if (next != state && (next == STATE_WAIT_FIRST || next == STATE_HANDOVER)) appeared <= 1'b0;
      else if (far_lock) appeared <= 1'b1;

      if (next != state) stopped <= 1'b0;
      else if (appeared && quiet_count == 11'(LOSS_WORDS)) stopped <= 1'b1;

      if (next == STATE_ALIGN && state != STATE_ALIGN && state != STATE_TX_SWEEP) aligned_once <= 1'b0;
      else if (state == STATE_TX_SWEEP && next == STATE_ALIGN)                    aligned_once <= 1'b1;

      // set from the centring on the far end's final burst to the end of the attempt
      if (next == STATE_CAL)                                                           recentre <= 1'b0;
      else if ((state == STATE_WAIT_FIRST || state == STATE_HANDOVER) && next == STATE_PHASE_RX) recentre <= 1'b1;
    end

  // STEP STARTS
  assign start_lane     = entered && state == STATE_CAL;
  assign start_cal      = entered && state == STATE_CAL;
  assign start_trim     = entered && state == STATE_TRIM;
  assign start_rx_sweep = entered && state == STATE_PHASE_RX;
  assign start_tx_sweep = entered && state == STATE_TX_SWEEP;
  assign start_align    = entered && state == STATE_ALIGN;
  assign realign        = aligned_once;
  assign start_echo     = entered && state == STATE_ECHO;

  // The second pass of the quiet check and trim keeps the trained receive phase. While an end waits
  // for the far end's final burst, the listening codes take over from its trained code: the far end
  // adapts its echo at its new tx code, which may hold its data's crossing at our trained code for
  // longer than LOSS_WORDS, and we would take that for its final gap. On the two listening codes the
  // lock drops for about one turn of 32 words at most while the far end sends, and the final burst may
  // land anywhere against our trained code.
  assign acquire = ((state == STATE_QUIET || state == STATE_TRIM) && !recentre) || state == STATE_LISTEN
                || state == STATE_WAIT_BURST || state == STATE_WAIT_FIRST || (state == STATE_HANDOVER && !role);

  assign send = state == STATE_BURST || state == STATE_ANSWER || state == STATE_ALIGN || state == STATE_TX_SWEEP || state == STATE_ECHO
             || state == STATE_FINAL;

endmodule
