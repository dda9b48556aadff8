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
  input  logic       far_lock,
  output logic       need,
  output logic       in_link,
  output logic       link_up,
  output logic [3:0] cause,
  output logic [4:0] state
);

  // STATES
  // The numbers continue the engine's, so one status field shows either.
  localparam logic [4:0] OFF     = 5'd0;
  localparam logic [4:0] LINK    = 5'd17;
  localparam logic [4:0] WAITING = 5'd20;
  localparam logic [4:0] READY   = 5'd21;
  localparam logic [4:0] HELD    = 5'd22;

  logic [13:0] timer;
  logic        lost;

  // A lane in link sends and checks the far end's PRBS. A lost lock, or none within LINK_WORDS,
  // returns it to training in its own role, so that a retrained far end always finds it training.
  assign lost = state == LINK && ((link_up && !far_lock) || (!link_up && timer == 14'(LINK_WORDS)));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state   <= WAITING;
      cause   <= CAUSE_NONE;
      link_up <= 1'b0;
      timer   <= '0;
    end else begin
      link_up <= state == LINK && far_lock && !lost;
      if (state != LINK || lost) timer <= '0;
      else if (timer != '1)      timer <= timer + 14'd1;

      if (failed) cause <= fail_cause;

      case (state)
        OFF:     if (enable) state <= WAITING;
        WAITING: if (trained) begin
                   state <= READY;
                   cause <= CAUSE_NONE;
                 end
        READY:   if (bundle_up) state <= LINK;
        LINK:    if (lost) begin
                   state <= WAITING;
                   cause <= CAUSE_LINK_LOST;
                 end else if (far_lock) cause <= CAUSE_NONE;
        HELD:    if (!hold) state <= WAITING;
        default: state <= WAITING;
      endcase

      if (hold && state != HELD) state <= HELD;
      if (restart) begin
        state <= hold ? HELD : WAITING;
        cause <= CAUSE_NONE;
      end
      if (!enable) begin
        state <= OFF;
        cause <= CAUSE_NONE;
      end
    end

  assign need    = state == WAITING;
  assign in_link = state == LINK;

endmodule
