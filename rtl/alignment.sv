// Finds which received bit holds the echo of which sent bit, and keeps a reference stream at that lag.
module alignment
  import noonecho_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        advance,        // the found lag one bit earlier, without a search
  input  logic        role,
  input  logic [15:0] tx_data,        // the lane's last word sent; its generator state is tx_data[15:1]
  input  logic [15:0] rx_data,
  input  logic        rx_valid,
  output logic [15:0] current,        // our bits at the found lag
  output logic [15:0] previous,       // the bit before each of them
  output logic        force_tap,      // tap at full scale while searching
  output logic        force_negative,
  output logic [7:0]  lag,
  output logic        done,
  output logic        fail,
  output logic        beyond_tap       // with fail: a strong echo that the tap's full scale cannot move
);

  localparam int WINDOW_WORDS = 2;
  localparam logic signed [8:0] THRESHOLD = 9'sd16;   // a quarter of the toggle's full swing
  localparam logic [6:0]        STRONG    = 7'd16;    // half of a window's full agreement

  // REFERENCE STREAM
  // A load copies the generator, so the reference repeats tx_data at lag 0. A slip delays
  // the stream by one bit: the next word starts with the last bit of the current one.
  // The stream's own state is current[15:1].
  logic        load, slip;
  logic [30:0] word_step;
  logic [29:0] slip_step;
  logic [30:0] load_step;

  assign word_step = prbs_word(current[15:1], role);
  assign slip_step = prbs_slip(current[15:1], role);
  assign load_step = prbs_word(tx_data[15:1], role);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current  <= '1;
      previous <= '1;
    end else if (load) begin
      current  <= load_step[15:0];
      previous <= {load_step[14:0], tx_data[15]};
    end else if (slip) begin
      current  <= {slip_step[14:0], current[15]};
      previous <= {slip_step[13:0], current[15:14]};
    end else begin
      current  <= word_step[15:0];
      previous <= {word_step[14:0], current[15]};
    end

  // SEARCH
  // Pass 1 with the tap at +full scale and pass 2 at -full scale each keep the lag of the
  // largest previous-bit agreement. A lag whose agreement follows the toggle is the echo's
  // own, while the lag one bit earlier follows only the current bit and stays put. Both
  // candidates are scored by the change between the passes, the first one's -full-scale
  // value from pass 2 and the second one's +full-scale value from a third short pass.
  //
  // Each word's agreement is registered before it is summed, so a window is scored a word
  // after its last word came in, while the reference already runs at the next lag.
  typedef enum logic [3:0] {IDLE, SETTLE, PASS_PLUS, PASS_MINUS, SCORE, CHECK_SETTLE, CHECK, DECIDE, FINAL_SLIP} step_t;

  step_t              step, vote_step;
  logic [7:0]         timer;
  logic signed [5:0]  vote;
  logic               vote_in, vote_last;
  logic signed [6:0]  sum;
  logic signed [6:0]  total;
  logic [7:0]         first_lag, second_lag, target, scored_lag;
  logic signed [6:0]  first_plus, first_minus, second_minus;
  logic signed [6:0]  first_peak, second_peak;
  logic               window_end, counting;
  logic signed [8:0]  first_score, second_score;

  assign counting     = step == PASS_PLUS || step == PASS_MINUS || step == CHECK;
  assign window_end   = counting && rx_valid && timer == 8'(WINDOW_WORDS - 1);
  assign total        = sum + 7'(vote);
  assign scored_lag   = lag - 8'd1;
  assign first_score  = 9'(first_minus) - 9'(first_plus);
  assign second_score = 9'(second_minus) - 9'(total);

  function automatic logic [6:0] magnitude(input logic signed [6:0] value);
    return value < 0 ? 7'(-value) : 7'(value);
  endfunction

  // WORD VOTES AND WINDOW SUMS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      vote      <= '0;
      vote_in   <= 1'b0;
      vote_last <= 1'b0;
      vote_step <= IDLE;
      sum       <= '0;
      {first_lag, second_lag} <= '0;
      {first_plus, first_minus, second_minus, first_peak, second_peak} <= '0;
    end else begin
      vote      <= agreement(rx_data, previous);
      vote_in   <= counting && rx_valid;
      vote_last <= window_end;
      vote_step <= step;

      if (vote_in) sum <= vote_last ? '0 : total;

      if (vote_in && vote_last) begin
        if (vote_step == PASS_PLUS && (scored_lag == '0 || magnitude(total) > magnitude(first_peak))) begin
          first_lag  <= scored_lag;
          first_peak <= total;
          first_plus <= total;
        end
        if (vote_step == PASS_MINUS && (scored_lag == '0 || magnitude(total) > magnitude(second_peak))) begin
          second_lag   <= scored_lag;
          second_peak  <= total;
          second_minus <= total;
        end
        if (vote_step == PASS_MINUS && scored_lag == first_lag) first_minus <= total;
      end
      if (start) sum <= '0;
    end

  // STEPS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step           <= IDLE;
      timer          <= '0;
      lag            <= '0;
      target         <= '0;
      force_negative <= 1'b0;
      beyond_tap     <= 1'b0;
      done           <= 1'b0;
      fail           <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;

      case (step)
        IDLE: ;

        SETTLE: begin
          if (rx_valid) timer <= timer + 8'd1;
          if (rx_valid && timer == 8'(SETTLE_WORDS - 1)) begin
            timer <= '0;
            if (force_negative) step <= PASS_MINUS;
            else                step <= PASS_PLUS;
          end
        end

        PASS_PLUS, PASS_MINUS: begin
          if (rx_valid) timer <= window_end ? '0 : timer + 8'd1;
          if (window_end) begin
            lag <= lag + 8'd1;
            if (lag == 8'd255) begin
              force_negative <= step == PASS_PLUS;
              if (step == PASS_PLUS) step <= SETTLE;
              else                   step <= SCORE;
            end
          end
        end

        // the last window of pass 2 is scored in this word
        SCORE: begin
          target <= second_lag;
          step   <= CHECK_SETTLE;
        end

        CHECK_SETTLE: begin
          if (lag != target) lag <= lag + 8'd1;
          if (rx_valid && timer != 8'(SETTLE_WORDS)) timer <= timer + 8'd1;
          if (lag == target && timer == 8'(SETTLE_WORDS)) begin
            timer <= '0;
            step  <= CHECK;
          end
        end

        CHECK: begin
          if (rx_valid) timer <= window_end ? '0 : timer + 8'd1;
          if (window_end) begin
            lag  <= '0;
            step <= DECIDE;
          end
        end

        // Without a lag that follows the toggle, an echo that agrees strongly with our data
        // in both passes is larger than the tap can reach.
        DECIDE: begin
          target <= second_score > first_score ? second_lag : first_lag;
          if (first_score < THRESHOLD && second_score < THRESHOLD) begin
            step       <= IDLE;
            fail       <= 1'b1;
            beyond_tap <= magnitude(first_peak) >= STRONG && magnitude(second_peak) >= STRONG;
          end else begin
            step <= FINAL_SLIP;
          end
        end

        FINAL_SLIP: begin
          if (lag != target) lag <= lag + 8'd1;
          else begin
            step <= IDLE;
            done <= 1'b1;
          end
        end

        default: step <= IDLE;
      endcase

      if (start) begin
        step           <= SETTLE;
        timer          <= '0;
        lag            <= '0;
        force_negative <= 1'b0;
      end
      // A search at a sampling instant that a tap_data edge still settles into finds the lag one bit
      // late; the stream is then loaded again and slipped one bit less.
      if (advance) begin
        step   <= FINAL_SLIP;
        lag    <= '0;
        target <= target == '0 ? '0 : target - 8'd1;
      end
    end

  // Every pass starts from a fresh copy of the generator at lag 0.
  assign load      = start || advance || ((step == PASS_PLUS || step == PASS_MINUS) && window_end && lag == 8'd255)
                   || (step == CHECK && window_end);
  assign slip      = ((step == PASS_PLUS || step == PASS_MINUS) && window_end)
                   || ((step == CHECK_SETTLE || step == FINAL_SLIP) && lag != target);
  assign force_tap = step != IDLE;

endmodule
