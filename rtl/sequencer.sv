// Training steps, hand-over and link supervision of one lane.
module sequencer
  import noonecho_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       role,
  input  logic       enable,
  input  logic       restart,
  input  logic       rx_valid,
  input  logic [3:0] write_seen,
  input  logic       lock7,
  input  logic       lock15,
  input  logic       cal_done,   cal_fail,
  input  logic       trim_done,  trim_fail,
  input  logic       phase_done, phase_fail,
  input  logic       align_done, align_fail, beyond_tap,
  input  logic       echo_done,  echo_fail,
  output logic       start_cal,
  output logic       start_trim,
  output logic       start_rx_sweep,
  output logic       start_tx_sweep,
  output logic       start_align,
  output logic       start_echo,
  output logic       tx_sweeping,
  output logic       send,
  output logic       link_up,
  output logic [4:0] state,
  output logic [3:0] cause
);

  // STATES
  localparam logic [4:0] OFF        = 5'd0;
  localparam logic [4:0] CAL        = 5'd1;
  localparam logic [4:0] CLOCK      = 5'd2;
  localparam logic [4:0] QUIET      = 5'd3;
  localparam logic [4:0] TRIM       = 5'd4;
  localparam logic [4:0] BURST      = 5'd5;
  localparam logic [4:0] LISTEN     = 5'd6;
  localparam logic [4:0] WAIT_BURST = 5'd7;
  localparam logic [4:0] PHASE_RX   = 5'd8;
  localparam logic [4:0] FAR_STOP   = 5'd9;
  localparam logic [4:0] ANSWER     = 5'd10;
  localparam logic [4:0] WAIT_FIRST = 5'd11;
  localparam logic [4:0] ALIGN      = 5'd12;
  localparam logic [4:0] TX_SWEEP   = 5'd13;
  localparam logic [4:0] ECHO       = 5'd14;
  localparam logic [4:0] HANDOVER   = 5'd15;
  localparam logic [4:0] PAUSE      = 5'd16;
  localparam logic [4:0] LINK       = 5'd17;
  localparam logic [4:0] FAIL       = 5'd18;

  // TIME-OUTS IN WORDS
  localparam int STEP_LIMIT     = 2048;
  localparam int WAIT_LIMIT     = 4096;
  localparam int LINK_LIMIT     = 1024;
  // An end that waits for the other's training allows WAIT_LIMIT for its quiet check and trim, and from
  // when it is first heard, a step limit each for its alignment, TX sweep and echo adaptation, and a
  // quiet check after them.
  localparam int FINISH_LIMIT   = 3 * STEP_LIMIT + 2 * QUIET_WORDS;
  localparam int CLOCK_WINDOW   = 64;
  // Our own PRBS is still locked for a few words after we stop sending.
  localparam int OWN_BLIND      = SETTLE_WORDS + 8;

  logic        far_lock, own_lock, any_lock;
  logic [12:0] timer;
  logic [11:0] quiet_timer;
  logic [6:0]  quiet_count;
  logic [2:0]  bursts;
  logic [6:0]  edges;
  logic [3:0]  last_seen, seen_step;
  logic        entered, appeared, second_pass;
  logic [4:0]  next;
  logic [3:0]  next_cause;

  assign far_lock = role ? lock7 : lock15;
  assign own_lock = role ? lock15 : lock7;
  assign any_lock  = lock7 || lock15;
  assign seen_step = write_seen - last_seen;

  // NEXT STATE
  always_comb begin
    next       = state;
    next_cause = cause;

    case (state)
      OFF:
        if (enable) next = CAL;

      CAL:
        if (cal_fail || timer == 13'(STEP_LIMIT)) begin
          next       = FAIL;
          next_cause = CAUSE_CAL_RANGE;
        end else if (cal_done) next = CLOCK;

      // Exactly one received word-clock edge for each of our own words.
      CLOCK:
        if (timer == 13'(CLOCK_WINDOW)) begin
          if (edges >= 7'(CLOCK_WINDOW - 1) && edges <= 7'(CLOCK_WINDOW + 1)) next = QUIET;
          else begin
            next       = FAIL;
            next_cause = CAUSE_NO_CLOCK;
          end
        end

      QUIET:
        if (quiet_count == 7'(QUIET_WORDS)) next = TRIM;
        else if (quiet_timer == 12'(STEP_LIMIT)) begin
          next       = FAIL;
          next_cause = CAUSE_FAR_ACTIVE;
        end

      // A far end that starts sending during the trim sends the lane back to the quiet check.
      TRIM:
        if (trim_fail || timer == 13'(STEP_LIMIT)) begin
          next       = FAIL;
          next_cause = CAUSE_TRIM_RANGE;
        end else if (any_lock) next = QUIET;
        else if (trim_done) next = second_pass ? ALIGN : role ? WAIT_BURST : BURST;

      BURST:
        if (timer == 13'(BURST_WORDS - 1)) next = LISTEN;

      LISTEN:
        if (far_lock) next = PHASE_RX;
        else if (own_lock && timer >= 13'(OWN_BLIND)) begin
          next       = FAIL;
          next_cause = CAUSE_FAR_ACTIVE;
        end else if (timer == 13'(GAP_WORDS - 1)) begin
          if (bursts == 3'(BURSTS)) begin
            next       = FAIL;
            next_cause = CAUSE_NO_EYE;
          end else next = BURST;
        end

      WAIT_BURST:
        if (far_lock) next = PHASE_RX;
        else if (own_lock && timer >= 13'(OWN_BLIND)) begin
          next       = FAIL;
          next_cause = CAUSE_FAR_ACTIVE;
        end else if (timer == 13'(WAIT_LIMIT)) begin
          next       = FAIL;
          next_cause = CAUSE_NO_EYE;
        end

      PHASE_RX:
        if (phase_fail || timer == 13'(STEP_LIMIT)) begin
          next       = FAIL;
          next_cause = CAUSE_NO_EYE;
        end else if (phase_done) next = FAR_STOP;

      FAR_STOP:
        if (quiet_count == 7'(QUIET_WORDS)) next = role ? ANSWER : ALIGN;
        else if (timer == 13'(STEP_LIMIT)) begin
          next       = FAIL;
          next_cause = CAUSE_FAR_ACTIVE;
        end

      ANSWER:
        if (timer == 13'(BURST_WORDS - 1)) next = WAIT_FIRST;

      WAIT_FIRST, HANDOVER:
        if (appeared && quiet_count == 7'(QUIET_WORDS)) next = state == WAIT_FIRST ? QUIET : LINK;
        else if (timer == 13'(appeared ? FINISH_LIMIT : WAIT_LIMIT)) begin
          next       = FAIL;
          next_cause = CAUSE_TIMEOUT;
        end

      ALIGN:
        if (align_fail || timer == 13'(STEP_LIMIT)) begin
          next       = FAIL;
          next_cause = align_fail && beyond_tap ? CAUSE_ECHO_RANGE : CAUSE_ALIGNMENT;
        end else if (align_done) next = TX_SWEEP;

      TX_SWEEP:
        if (phase_fail || timer == 13'(STEP_LIMIT)) begin
          next       = FAIL;
          next_cause = CAUSE_TIMEOUT;
        end else if (phase_done) next = ECHO;

      ECHO:
        if (echo_fail || timer == 13'(STEP_LIMIT)) begin
          next       = FAIL;
          next_cause = CAUSE_ECHO_RANGE;
        end else if (echo_done) next = role ? PAUSE : HANDOVER;

      PAUSE:
        if (timer == 13'(PAUSE_WORDS - 1)) next = LINK;

      // A lost link restarts training in the lane's own role, so a retrained far end finds it training.
      LINK:
        if ((link_up && !far_lock) || (!link_up && timer == 13'(LINK_LIMIT))) begin
          next       = CAL;
          next_cause = CAUSE_LINK_LOST;
        end else if (far_lock) next_cause = CAUSE_NONE;

      default: ;
    endcase

    if (restart) begin
      next       = CAL;
      next_cause = CAUSE_NONE;
    end
    if (!enable) next = OFF;
  end

  // STATE AND COUNTERS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= OFF;
      cause       <= CAUSE_NONE;
      entered     <= 1'b0;
      timer       <= '0;
      quiet_timer <= '0;
      quiet_count <= '0;
      bursts      <= '0;
      edges       <= '0;
      last_seen   <= '0;
      appeared    <= 1'b0;
      second_pass <= 1'b0;
      link_up     <= 1'b0;
    end else begin
      state     <= next;
      cause     <= next_cause;
      entered   <= next != state || restart;
      last_seen <= write_seen;
      link_up   <= next == LINK && state == LINK && far_lock;

      if (next != state) timer <= '0;
      // the other end's own steps start when it is first heard
      else if ((state == WAIT_FIRST || state == HANDOVER) && far_lock && !appeared) timer <= '0;
      else if (timer != '1) timer <= timer + 13'd1;

      if (next != state || any_lock) quiet_count <= '0;
      else if (rx_valid && quiet_count != 7'(QUIET_WORDS)) quiet_count <= quiet_count + 7'd1;

      if (next == QUIET && state != QUIET && state != TRIM) quiet_timer <= '0;
      else if (quiet_timer != '1) quiet_timer <= quiet_timer + 12'd1;

      if (next == CLOCK && state != CLOCK) edges <= '0;
      else if (state == CLOCK) edges <= edges + 7'(seen_step);

      if (state == CAL)                      bursts <= '0;
      else if (next == BURST && state != BURST) bursts <= bursts + 3'd1;

      if (next != state && (next == WAIT_FIRST || next == HANDOVER)) appeared <= 1'b0;
      else if (far_lock) appeared <= 1'b1;

      if (next == CAL)                          second_pass <= 1'b0;
      else if (state == WAIT_FIRST && next == QUIET) second_pass <= 1'b1;
    end

  // STEP STARTS
  assign start_cal      = entered && state == CAL;
  assign start_trim     = entered && state == TRIM;
  assign start_rx_sweep = entered && state == PHASE_RX;
  assign start_tx_sweep = entered && state == TX_SWEEP;
  assign start_align    = entered && state == ALIGN;
  assign start_echo     = entered && state == ECHO;

  assign tx_sweeping = state == TX_SWEEP;

  assign send = state == BURST || state == ANSWER || state == ALIGN || state == TX_SWEEP
             || state == ECHO || state == LINK;

endmodule
