// Constants and word functions shared by the training logic.
package noonecho_pkg;

  // CODE WIDTHS
  localparam int PHASE_BITS   = 6;
  localparam int BALANCE_BITS = 7;
  localparam int PHASE_TOP    = (1 << PHASE_BITS) - 1;
  localparam int BALANCE_TOP  = (1 << BALANCE_BITS) - 1;
  localparam logic [PHASE_BITS-1:0]   PHASE_MID   = 1 << (PHASE_BITS - 1);
  localparam logic [BALANCE_BITS-1:0] BALANCE_MID = 1 << (BALANCE_BITS - 1);
  // The transmit sweep's balance: three quarters of the range, far above the null (codes 14 to 44 over
  // the corners), so that the echo of our current bit (29, 45 and 59 mV a cursor at ss, tt and ff on the
  // model's parameters) outweighs a post-cursor that the tap has not yet taken out. Codes 80 to 112
  // trained alike on the model; the top code lost every lane at ff at one phase of the clock sources.
  localparam logic [BALANCE_BITS-1:0] BALANCE_SWEEP = BALANCE_BITS'(96);

  // CAUSES
  localparam logic [3:0] CAUSE_NONE       = 4'd0;
  localparam logic [3:0] CAUSE_CAL_RANGE  = 4'd1;
  localparam logic [3:0] CAUSE_NO_CLOCK   = 4'd2;
  localparam logic [3:0] CAUSE_FAR_ACTIVE = 4'd3;
  localparam logic [3:0] CAUSE_TRIM_RANGE = 4'd4;
  localparam logic [3:0] CAUSE_NO_EYE     = 4'd5;
  localparam logic [3:0] CAUSE_ALIGNMENT  = 4'd6;
  localparam logic [3:0] CAUSE_ECHO_RANGE = 4'd7;
  localparam logic [3:0] CAUSE_LINK_LOST  = 4'd8;
  localparam logic [3:0] CAUSE_TIMEOUT    = 4'd9;

  // STATES
  // The engine's steps and a lane's own states share one numbering, so a lane's status field shows
  // either: the engine's step while it trains that lane, the lane's state otherwise.
  localparam logic [4:0] STATE_OFF        = 5'd0;
  localparam logic [4:0] STATE_CAL        = 5'd1;
  localparam logic [4:0] STATE_CLOCK      = 5'd2;
  localparam logic [4:0] STATE_QUIET      = 5'd3;
  localparam logic [4:0] STATE_TRIM       = 5'd4;
  localparam logic [4:0] STATE_BURST      = 5'd5;
  localparam logic [4:0] STATE_LISTEN     = 5'd6;
  localparam logic [4:0] STATE_WAIT_BURST = 5'd7;
  localparam logic [4:0] STATE_PHASE_RX   = 5'd8;
  localparam logic [4:0] STATE_FAR_STOP   = 5'd9;
  localparam logic [4:0] STATE_ANSWER     = 5'd10;
  localparam logic [4:0] STATE_WAIT_FIRST = 5'd11;
  localparam logic [4:0] STATE_ALIGN      = 5'd12;
  localparam logic [4:0] STATE_TX_SWEEP   = 5'd13;
  localparam logic [4:0] STATE_ECHO       = 5'd14;
  localparam logic [4:0] STATE_HANDOVER   = 5'd15;
  localparam logic [4:0] STATE_PAUSE      = 5'd16;
  localparam logic [4:0] STATE_LINK       = 5'd17;
  localparam logic [4:0] STATE_RETRY      = 5'd18;
  localparam logic [4:0] STATE_SELECT     = 5'd19;
  localparam logic [4:0] STATE_WAITING    = 5'd20;
  localparam logic [4:0] STATE_READY      = 5'd21;
  localparam logic [4:0] STATE_HELD       = 5'd22;
  localparam logic [4:0] STATE_FINAL_GAP  = 5'd23;
  localparam logic [4:0] STATE_FINAL      = 5'd24;

  // STEP LENGTHS IN WORDS
  // A code reaches its lane a word after the engine sets it, and each vote is registered before
  // it is summed, so a code change takes two words more than the 128 bits of lag to show.
  localparam int SETTLE_WORDS = 10;
  localparam int QUIET_WORDS  = 64;
  localparam int BURST_WORDS  = 1280;   // one phase sweep of the far end fits inside
  localparam int GAP_WORDS    = 480;    // quiet check and trim of the far end fit inside
  // The first end's attempt, bursts and gaps, must stay near half the span below, as the second end's
  // wait for it does, or the two ends drift apart over the lanes that fail.
  localparam int BURSTS       = 2;
  localparam int PAUSE_WORDS  = 128;
  localparam int RETRY_WORDS  = 256;    // failed lane to its next attempt
  // A lane that still fails this long after its first attempt is set aside until the rest of the
  // bundle is trained. Both ends keep to the same lane for the whole span, so it covers a reset
  // skew of 40 us and the first end's next attempt after it.
  localparam int ASIDE_WORDS  = 8192;
  // A lane in link waits this long for the far checker's lock, so an end whose last lane was set
  // aside one span later than ours is still found.
  localparam int LINK_WORDS   = 12288;
  localparam int LINK_TICK_WORDS = 256;

  // PRBS
  // The state holds the last 15 bits sent, oldest in bit 0, so that a word and the state before
  // it form one stream e[30:0] with e[15] the word's first bit. Each new bit is the xor of the
  // bits 15 and 14 (PRBS15) or 7 and 6 (PRBS7) before it. The words are written as vector
  // operations because simulators run them far faster than a loop over the bits.
  function automatic logic [15:0] prbs_bits(input logic [14:0] state, input logic long_poly);
    logic [15:0] bits;
    if (long_poly) begin
      bits[13:0] = state[13:0] ^ state[14:1];
      bits[14]   = state[14] ^ bits[0];
      bits[15]   = bits[0] ^ bits[1];
    end else begin
      bits[5:0]   = state[13:8] ^ state[14:9];
      bits[6]     = state[14] ^ bits[0];
      bits[12:7]  = bits[5:0] ^ bits[6:1];
      bits[13]    = bits[6] ^ bits[7];
      bits[15:14] = bits[8:7] ^ bits[9:8];
    end
    return bits;
  endfunction

  // Next state and the word sent from it.
  function automatic logic [30:0] prbs_word(input logic [14:0] state, input logic long_poly);
    logic [15:0] bits;
    bits = prbs_bits(state, long_poly);
    return {bits[15:1], bits};
  endfunction

  // Next state and the first 15 bits only, for a reference that falls one bit behind.
  function automatic logic [29:0] prbs_slip(input logic [14:0] state, input logic long_poly);
    logic [15:0] bits;
    bits = prbs_bits(state, long_poly);
    return {bits[14:0], bits[14:0]};
  endfunction

  // Self-synchronous check of a word against the 15 bits received before it, for both
  // polynomials at once, PRBS15 in the upper half.
  function automatic logic [31:0] prbs_errors(input logic [14:0] history, input logic [15:0] word);
    logic [30:0] stream;
    stream = {word, history};
    return {word ^ stream[15:0] ^ stream[16:1], word ^ stream[23:8] ^ stream[24:9]};
  endfunction

  // Sum over a word of the agreement of a decision with a reference bit, -16 to +16.
  function automatic logic signed [5:0] agreement(input logic [15:0] decisions, input logic [15:0] reference);
    return 6'sd16 - 6'(signed'({1'b0, 5'($countones(decisions ^ reference)), 1'b0}));
  endfunction

endpackage
