// Sign-sign adaptation of the replica balance and the echo tap of the lane in training.
module echo_lms
  import noonecho_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,             // the lane's kept codes, as a lane's training starts
  input  logic [BALANCE_BITS-1:0] load_balance,
  input  logic signed [5:0] load_tap,
  input  logic              start,
  input  logic [15:0]       rx_data,
  input  logic              rx_valid,
  input  logic [15:0]       current,
  input  logic [15:0]       previous,
  output logic [BALANCE_BITS-1:0] balance,
  output logic signed [5:0] tap,
  output logic signed [5:0] echo_vote,        // last word's agreement with our current bit, a word late
  output logic              busy,
  output logic              done,
  output logic              fail
);

  localparam int PROBE_WORDS = 4;
  // Votes are summed over four words, not one, because a single word's vote is mostly the
  // echo tail and noise, and the codes then wander by more than one step.
  localparam int VOTE_WORDS  = 4;
  localparam int UPDATES     = 160;        // about 31,000 UI
  localparam int STEADY      = 32;
  // A probe sum nearer zero than a quarter of its full agreement (64) is taken as no sign:
  // an untrained tap's previous-bit echo can hold the decisions at one end code.
  localparam logic signed [8:0] PROBE_CLEAR = 9'sd16;
  // A vote sum nearer zero than an eighth of its full agreement moves no code. Without it, the
  // codes dithered by one step at every update and a pattern-dependent second step now and then
  // restarted the convergence count (up to 37,000 UI at ff on the model).
  localparam logic signed [8:0] DEAD_ZONE = 9'sd8;
  // The balance code first moves four codes an update, until its step turns back; from mid-scale the
  // 7-bit code otherwise needed up to 64 updates of 224 UI before the steady count could begin.
  localparam int COARSE_STEP = 4;

  // WORD VOTES
  logic signed [5:0] tap_vote;
  logic              valid_word;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      echo_vote  <= '0;
      tap_vote   <= '0;
      valid_word <= 1'b0;
    end else begin
      echo_vote  <= agreement(rx_data, current);
      tap_vote   <= agreement(rx_data, previous);
      valid_word <= rx_valid;
    end

  // The balance code's sense is not assumed: the sign of the echo's agreement with our
  // current bit is measured at both end codes first, and the updates step away from the
  // end whose sign they still see. Equal signs at both ends leave no null in range. Where
  // one end's sum is too near zero to show a sign, the other end's sign alone gives the sense;
  // where neither shows a sign, there is no echo to null and the step fails.
  typedef enum logic [2:0] {IDLE, PROBE_LOW, PROBE_HIGH, ADAPT} step_t;

  step_t             step;
  logic [4:0]        timer;
  logic signed [8:0] probe_sum, tap_sum;
  logic              low_sign, low_clear, sum_clear;
  logic [BALANCE_BITS-1:0] balance_code, probe_code;
  logic [7:0]        updates;
  logic [5:0]        steady;
  logic              updated_last;
  logic [BALANCE_BITS-1:0] balance_low, balance_high, range_balance_low, range_balance_high, middle_balance;
  logic signed [5:0] tap_low, tap_high, range_tap_low, range_tap_high, middle_tap;
  logic              settled, measured, updated, finished;
  logic [BALANCE_BITS-1:0] next_balance, fine_balance;
  logic              coarse, rising, last_rising, moved;
  logic signed [5:0] next_tap;
  logic signed [8:0] sum, next_tap_sum;

  assign measured = valid_word && timer == 5'(SETTLE_WORDS + PROBE_WORDS - 1);
  assign updated  = valid_word && timer == 5'(SETTLE_WORDS + VOTE_WORDS - 1);

  assign sum          = probe_sum + 9'(echo_vote);
  assign sum_clear    = sum >= PROBE_CLEAR || sum <= -PROBE_CLEAR;
  assign next_tap_sum = tap_sum + 9'(tap_vote);

  // STEP OF BOTH CODES
  always_comb begin
    rising = (sum >= DEAD_ZONE) == low_sign;
    moved  = sum >= DEAD_ZONE || sum <= -DEAD_ZONE;
    fine_balance = balance_code;
    if (moved && rising && balance_code != BALANCE_TOP) fine_balance = balance_code + 1'b1;
    if (moved && !rising && balance_code != '0)         fine_balance = balance_code - 1'b1;
    next_balance = fine_balance;
    if (coarse && moved && rising)
      next_balance = balance_code > BALANCE_BITS'(BALANCE_TOP - COARSE_STEP) ? BALANCE_BITS'(BALANCE_TOP)
                                                                             : balance_code + BALANCE_BITS'(COARSE_STEP);
    if (coarse && moved && !rising)
      next_balance = balance_code < BALANCE_BITS'(COARSE_STEP) ? '0 : balance_code - BALANCE_BITS'(COARSE_STEP);
    next_tap = tap;
    if (next_tap_sum >= DEAD_ZONE && tap != 6'sd31)  next_tap = tap + 6'sd1;
    if (next_tap_sum <= -DEAD_ZONE && tap != -6'sd31) next_tap = tap - 6'sd1;
  end

  // RANGE OF THE LAST UPDATES
  // Taken a word after each update, from the registered codes. Converged when both codes stay within
  // their window for STEADY updates: five balance codes (about 5.6 mV at the slicer, half the window of
  // three 5-bit codes) and three tap codes. At one balance code's width, 2 mV of noise restarted the
  // count now and then and doubled a lane's convergence on the model.
  localparam int BALANCE_WINDOW = 4;

  always_comb begin
    range_balance_low  = balance_code < balance_low  ? balance_code : balance_low;
    range_balance_high = balance_code > balance_high ? balance_code : balance_high;
    range_tap_low      = tap < tap_low  ? tap : tap_low;
    range_tap_high     = tap > tap_high ? tap : tap_high;
    middle_balance = BALANCE_BITS'(({1'b0, range_balance_low} + {1'b0, range_balance_high}) >> 1);
    middle_tap     = 6'((7'(range_tap_low) + 7'(range_tap_high)) >>> 1);
    settled  = range_balance_high - range_balance_low <= BALANCE_BITS'(BALANCE_WINDOW) && 7'(range_tap_high) - 7'(range_tap_low) <= 7'sd2;
    finished = (settled && steady == 6'(STEADY - 1)) || updates == 8'(UPDATES);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step         <= IDLE;
      timer        <= '0;
      probe_sum    <= '0;
      tap_sum      <= '0;
      low_sign     <= 1'b0;
      low_clear    <= 1'b0;
      balance_code <= BALANCE_MID;
      coarse       <= 1'b0;
      last_rising  <= 1'b0;
      probe_code   <= '0;
      tap          <= '0;
      updates      <= '0;
      steady       <= '0;
      updated_last <= 1'b0;
      balance_low  <= '0;
      balance_high <= '0;
      tap_low      <= '0;
      tap_high     <= '0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      done         <= 1'b0;
      fail         <= 1'b0;
      updated_last <= 1'b0;

      case (step)
        IDLE: ;

        PROBE_LOW, PROBE_HIGH: begin
          if (valid_word) timer <= measured ? '0 : timer + 5'd1;
          if (valid_word && timer >= 5'(SETTLE_WORDS)) probe_sum <= measured ? '0 : sum;
          if (measured) begin
            if (step == PROBE_LOW) begin
              low_sign   <= sum >= 0;
              low_clear  <= sum_clear;
              probe_code <= BALANCE_BITS'(BALANCE_TOP);
              step       <= PROBE_HIGH;
            end else if ((!low_clear && !sum_clear) || (low_clear && sum_clear && (sum >= 0) == low_sign)) begin
              step <= IDLE;
              fail <= 1'b1;
            end else begin
              if (!low_clear) low_sign <= sum < 0;
              balance_low  <= balance_code;
              balance_high <= balance_code;
              tap_low      <= tap;
              tap_high     <= tap;
              step         <= ADAPT;
            end
          end
        end

        ADAPT: begin
          if (valid_word) timer <= updated ? '0 : timer + 5'd1;
          if (valid_word && timer >= 5'(SETTLE_WORDS)) begin
            probe_sum <= updated ? '0 : sum;
            tap_sum   <= updated ? '0 : next_tap_sum;
          end
          if (updated) begin
            balance_code <= next_balance;
            // coarse steps end where the balance step turns back or no step is taken
            if (coarse && (!moved || (updates != '0 && rising != last_rising))) begin
              coarse       <= 1'b0;
              balance_code <= fine_balance;
            end
            if (moved) last_rising <= rising;
            tap          <= next_tap;
            updates      <= updates + 8'd1;
            updated_last <= 1'b1;
          end

          if (updated_last) begin
            if (settled) begin
              steady       <= steady + 6'd1;
              balance_low  <= range_balance_low;
              balance_high <= range_balance_high;
              tap_low      <= range_tap_low;
              tap_high     <= range_tap_high;
            end else begin
              steady       <= '0;
              balance_low  <= balance_code;
              balance_high <= balance_code;
              tap_low      <= tap;
              tap_high     <= tap;
            end

            // The middle of the last range is kept, and a range that touches a rail fails.
            if (finished) begin
              step         <= IDLE;
              balance_code <= middle_balance;
              tap          <= middle_tap;
              if (settled && steady == 6'(STEADY - 1) && range_balance_low != '0 && range_balance_high != BALANCE_TOP
                  && range_tap_low != -6'sd31 && range_tap_high != 6'sd31)
                done <= 1'b1;
              else
                fail <= 1'b1;
            end
          end
        end

        default: step <= IDLE;
      endcase

      // Adaptation starts from the codes kept from the lane's last training.
      if (load) begin
        balance_code <= load_balance;
        tap          <= load_tap;
      end

      if (start) begin
        step       <= PROBE_LOW;
        coarse     <= 1'b1;
        probe_code <= '0;
        timer      <= '0;
        probe_sum  <= '0;
        tap_sum    <= '0;
        updates    <= '0;
        steady     <= '0;
      end
    end

  assign balance = step == PROBE_LOW || step == PROBE_HIGH ? probe_code : balance_code;
  assign busy    = step != IDLE;

endmodule
