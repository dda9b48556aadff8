// Offset trim of both slicers of the lane in training, with its driver and the far end idle.
module offset_trim
  import noonecho_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] rx_data,
  input  logic        rx_valid,
  output logic [5:0]  trim_even,
  output logic [5:0]  trim_odd,
  output logic        busy,
  output logic        done,
  output logic        fail
);

  localparam int SHORT_WORDS = 8;           // 64 decisions of each slicer
  localparam int LONG_WORDS  = 32;          // 256 decisions for the final choice
  localparam logic [8:0] HALF      = 9'd32;
  localparam logic [8:0] LONG_HALF = 9'd128;

  typedef enum logic [2:0] {BOTH_LOW, EVEN_HIGH, BOTH_HIGH, BISECT, REFINE} step_t;
  step_t step;

  // MAJORITY WINDOW
  // The two groups are the even and odd bits of a word. Which slicer feeds which group
  // depends on the deserialiser's unknown frame, and is found by the first three windows.
  logic [5:0] timer;
  logic [8:0] ones [2];
  logic [8:0] total [2];
  logic [1:0] decision;
  logic       running, measured, long_window;
  logic [7:0] even_bits, odd_bits;
  logic [3:0] even_count, odd_count;
  logic       valid_word;

  assign even_bits   = {rx_data[14], rx_data[12], rx_data[10], rx_data[8], rx_data[6], rx_data[4], rx_data[2], rx_data[0]};
  assign odd_bits    = {rx_data[15], rx_data[13], rx_data[11], rx_data[9], rx_data[7], rx_data[5], rx_data[3], rx_data[1]};
  assign long_window = step == REFINE;

  // WORD COUNTS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      even_count <= '0;
      odd_count  <= '0;
      valid_word <= 1'b0;
    end else begin
      even_count <= rx_valid ? 4'($countones(even_bits)) : 4'd0;
      odd_count  <= rx_valid ? 4'($countones(odd_bits)) : 4'd0;
      valid_word <= rx_valid;
    end

  // A missing word counts zero ones, so the valid flag stays out of the window's last sum.
  assign total[0] = ones[0] + 9'(even_count);
  assign total[1] = ones[1] + 9'(odd_count);
  assign decision = {total[1] > HALF, total[0] > HALF};
  assign measured = running && valid_word
                    && timer == 6'(SETTLE_WORDS - 1) + (long_window ? 6'(LONG_WORDS) : 6'(SHORT_WORDS));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer   <= '0;
      ones[0] <= '0;
      ones[1] <= '0;
    end else if (start || !running || measured) begin
      timer   <= '0;
      ones[0] <= '0;
      ones[1] <= '0;
    end else if (valid_word) begin
      timer <= timer + 6'd1;
      if (timer >= 6'(SETTLE_WORDS)) begin
        ones[0] <= total[0];
        ones[1] <= total[1];
      end
    end

  function automatic logic [8:0] distance(input logic [8:0] count, input logic [8:0] half);
    return count > half ? count - half : half - count;
  endfunction

  // SEARCH
  // Windows: both codes at 0, even at 63, both at 63. A group that moves between the first
  // two belongs to the even slicer, one that moves between the last two to the odd slicer.
  // Each slicer must flip between its two end codes, otherwise the trim cannot reach its
  // threshold. The bisections then keep a flip between their bounds.
  //
  // With 2 mV of noise against a step of about 0.6 mV, a last bisection step can go the wrong
  // way. The final pair and the codes just outside it are therefore measured again with 256
  // decisions, and the one whose count lies nearest half is kept.
  logic [1:0] first, second;                 // decisions of the first two windows, by group
  logic       odd_group;                     // group fed by the odd slicer
  logic       retried;
  logic [1:0] low_decision;                  // index 0 even slicer, 1 odd slicer
  logic [1:0] refine_index;
  logic [5:0] probe [2];
  logic [5:0] low [2];
  logic [5:0] high [2];
  logic [5:0] code [2];
  logic [8:0] best_distance [2];

  // Frame 0 (group 0 even) moves group 0 first and group 1 last, frame 1 the reverse.
  logic       frame0, frame1, odd_frame, even_flip, odd_flip, all_done;
  logic [5:0] next_low [2];
  logic [5:0] next_high [2];
  logic [5:0] below [2];
  logic [8:0] seen [2];
  logic       bisect_decision [2];

  always_comb begin
    frame0    = (first[0] != second[0]) || (second[1] != decision[1]);
    frame1    = (first[1] != second[1]) || (second[0] != decision[0]);
    odd_frame = frame1 && !frame0 ? 1'b0 : 1'b1;
    even_flip = odd_frame ? first[0] != second[0] : first[1] != second[1];
    odd_flip  = odd_frame ? second[1] != decision[1] : second[0] != decision[0];

    seen[0]            = odd_group ? total[0] : total[1];
    seen[1]            = odd_group ? total[1] : total[0];
    bisect_decision[0] = odd_group ? decision[0] : decision[1];
    bisect_decision[1] = odd_group ? decision[1] : decision[0];

    all_done = 1'b1;
    for (int s = 0; s < 2; s++) begin
      next_low[s]  = low[s];
      next_high[s] = high[s];
      if (high[s] - low[s] > 6'd1) begin
        if (bisect_decision[s] == low_decision[s]) next_low[s] = probe[s];
        else                                       next_high[s] = probe[s];
      end
      if (next_high[s] - next_low[s] > 6'd1) all_done = 1'b0;

      below[s] = next_low[s] - 6'(next_low[s] != 6'd0);
    end
  end

  function automatic logic [5:0] refine_code_next(input logic [1:0] index, input logic [5:0] bottom, input logic [5:0] top);
    case (index)
      2'd1:    return bottom;
      2'd2:    return top;
      default: return top + 6'(top != 6'd63);
    endcase
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running <= 1'b0;
      step    <= BOTH_LOW;
      {first, second, odd_group, retried, low_decision, refine_index} <= '0;
      for (int s = 0; s < 2; s++) begin
        probe[s]         <= '0;
        low[s]           <= '0;
        high[s]          <= '0;
        code[s]          <= 6'd32;
        best_distance[s] <= '0;
      end
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;

      // a trim that fails leaves its slicers at mid code
      if (start) begin
        running      <= 1'b1;
        retried      <= 1'b0;
        refine_index <= '0;
        step         <= BOTH_LOW;
        probe[0] <= 6'd0;
        probe[1] <= 6'd0;
        code[0]  <= 6'd32;
        code[1]  <= 6'd32;
      end else if (measured) begin
        case (step)
          BOTH_LOW: begin
            first    <= decision;
            probe[0] <= 6'd63;
            step     <= EVEN_HIGH;
          end

          EVEN_HIGH: begin
            second   <= decision;
            probe[1] <= 6'd63;
            step     <= BOTH_HIGH;
          end

          BOTH_HIGH: begin
            if (frame0 && frame1 && !retried) begin
              retried  <= 1'b1;
              probe[0] <= 6'd0;
              probe[1] <= 6'd0;
              step     <= BOTH_LOW;
            end else if (frame0 == frame1 || !even_flip || !odd_flip) begin
              running <= 1'b0;
              fail    <= 1'b1;
            end else begin
              odd_group    <= odd_frame;
              low[0]       <= 6'd0;
              high[0]      <= 6'd63;
              low[1]       <= 6'd0;
              high[1]      <= 6'd63;
              low_decision <= odd_frame ? {second[1], first[0]} : {second[0], first[1]};
              probe[0]     <= 6'd31;
              probe[1]     <= 6'd31;
              step         <= BISECT;
            end
          end

          BISECT: begin
            for (int s = 0; s < 2; s++) begin
              low[s]   <= next_low[s];
              high[s]  <= next_high[s];
              probe[s] <= all_done ? below[s] : 6'((7'(next_low[s]) + 7'(next_high[s])) >> 1);
            end
            if (all_done) step <= REFINE;
          end

          default: begin
            for (int s = 0; s < 2; s++)
              if (refine_index == 2'd0 || distance(seen[s], LONG_HALF) < best_distance[s]) begin
                code[s]          <= probe[s];
                best_distance[s] <= distance(seen[s], LONG_HALF);
              end
            refine_index <= refine_index + 2'd1;
            if (refine_index == 2'd3) begin
              running <= 1'b0;
              done    <= 1'b1;
            end
          end
        endcase
      end

      // The next code of the final choice goes out as soon as a window ends.
      if (!start && measured && step == REFINE && refine_index != 2'd3) begin
        probe[0] <= refine_code_next(2'(refine_index + 2'd1), low[0], high[0]);
        probe[1] <= refine_code_next(2'(refine_index + 2'd1), low[1], high[1]);
      end
    end

  assign trim_even = running ? probe[0] : code[0];
  assign trim_odd  = running ? probe[1] : code[1];
  assign busy      = running;

endmodule
