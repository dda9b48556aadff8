// Training status and link of one lane.
module link_supervisor
  import noonecho_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       hold,
  input  logic       trained,       // the engine has trained this lane
  input  logic       failed,        // the engine's attempt on this lane failed with fail_cause
  input  logic [3:0] fail_cause,
  input  logic       bundle_up,
  input  logic       tick,          // one word in LINK_TICK_WORDS, shared by the lanes
  input  logic       far_lock,
  output logic       need,
  output logic       in_link,
  output logic       link_up,
  output logic [3:0] cause,
  output logic [4:0] state
);

  logic [5:0]  timer;                // ticks in link without the far lock
  logic        lost;

  // A lane in link sends and checks the far end's PRBS. A lost lock, or none within LINK_WORDS
  // (to a tick), returns it to training in its own role, so that a retrained far end always finds
  // it training.
  assign lost = state == STATE_LINK
                && ((link_up && !far_lock) || (!link_up && timer == 6'(LINK_WORDS / LINK_TICK_WORDS)));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state   <= STATE_WAITING;
      cause   <= CAUSE_NONE;
      link_up <= 1'b0;
      timer   <= '0;
    end else begin
      link_up <= state == STATE_LINK && far_lock && !lost;
      if (state != STATE_LINK || lost) timer <= '0;
      else if (tick && timer != '1)    timer <= timer + 6'd1;

      if (failed) cause <= fail_cause;

      case (state)
        STATE_OFF:
          if (enable) state <= STATE_WAITING;
        STATE_WAITING:
          if (trained) begin
            state <= STATE_READY;
            cause <= CAUSE_NONE;
          end
        STATE_READY:
          if (bundle_up) state <= STATE_LINK;
        STATE_LINK:
          if (lost) begin
            state <= STATE_WAITING;
            cause <= CAUSE_LINK_LOST;
          end else if (far_lock) cause <= CAUSE_NONE;
        STATE_HELD:
          if (!hold) state <= STATE_WAITING;
        default:
          state <= STATE_WAITING;
      endcase

      if (hold && state != STATE_HELD) state <= STATE_HELD;
      if (restart) begin
        state <= hold ? STATE_HELD : STATE_WAITING;
        cause <= CAUSE_NONE;
      end
      if (!enable) begin
        state <= STATE_OFF;
        cause <= CAUSE_NONE;
      end
    end

  assign need    = state == STATE_WAITING;
  assign in_link = state == STATE_LINK;

endmodule
