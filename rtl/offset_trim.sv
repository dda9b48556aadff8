// Offset trim of both slicers of one lane, with the lane's driver and the far end idle.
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
  output logic        done,
  output logic        fail
);

  localparam int WINDOW_WORDS = 8;          // 64 decisions of each slicer
  localparam logic [6:0] HALF = 7'd32;

  // MAJORITY WINDOW
  // The two groups are the even and odd bits of a word. Which slicer feeds which group
  // depends on the deserialiser's unknown frame, and is found by the first three windows.
  logic [4:0]      timer;
  logic [6:0]      ones [2];
  logic [6:0]      total [2];
  logic [1:0]      decision;
  logic            running, measured;
  logic [7:0]      even_bits, odd_bits;

  assign even_bits = {rx_data[14], rx_data[12], rx_data[10], rx_data[8], rx_data[6], rx_data[4], rx_data[2], rx_data[0]};
  assign odd_bits  = {rx_data[15], rx_data[13], rx_data[11], rx_data[9], rx_data[7], rx_data[5], rx_data[3], rx_data[1]};

  assign total[0]  = ones[0] + (rx_valid ? 7'($countones(even_bits)) : 7'd0);
  assign total[1]  = ones[1] + (rx_valid ? 7'($countones(odd_bits)) : 7'd0);
  assign decision  = {total[1] > HALF, total[0] > HALF};
  assign measured  = running && rx_valid && timer == 5'(SETTLE_WORDS + WINDOW_WORDS - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer   <= '0;
      ones[0] <= '0;
      ones[1] <= '0;
    end else if (start || !running || measured) begin
      timer   <= '0;
      ones[0] <= '0;
      ones[1] <= '0;
    end else if (rx_valid) begin
      timer <= timer + 5'd1;
      if (timer >= 5'(SETTLE_WORDS)) begin
        ones[0] <= total[0];
        ones[1] <= total[1];
      end
    end

  function automatic logic [6:0] distance(input logic [6:0] count);
    return count > HALF ? count - HALF : HALF - count;
  endfunction

  // SEARCH
  // Windows: both codes at 0, even at 63, both at 63. A group that moves between the first
  // two belongs to the even slicer, one that moves between the last two to the odd slicer.
  // Each slicer must flip between its two end codes, otherwise the trim cannot reach its
  // threshold. The bisections then keep a flip between their bounds. With the noise at the
  // slicer a last bisection step can still go the wrong way, so the codes just below and above
  // the final pair are measured too, and of the four the one whose count lies nearest half the
  // decisions is kept.
  typedef enum logic [2:0] {BOTH_LOW, EVEN_HIGH, BOTH_HIGH, BISECT, BELOW, ABOVE} step_t;

  step_t      step;
  logic [1:0] first, second;                 // decisions of the first two windows, by group
  logic [6:0] first_ones [2];
  logic [6:0] second_ones [2];
  logic       odd_group;                     // group fed by the odd slicer
  logic       retried;
  logic [5:0] probe [2];                     // index 0 even slicer, 1 odd slicer
  logic [5:0] low [2];
  logic [5:0] high [2];
  logic [6:0] low_ones [2];
  logic [6:0] high_ones [2];
  logic [6:0] below_ones [2];
  logic [1:0] low_decision;
  logic [5:0] code [2];

  // Frame 0 (group 0 even) moves group 0 first and group 1 last, frame 1 the reverse.
  logic       frame0, frame1, odd_frame, even_flip, odd_flip, all_done;
  logic [5:0] next_low [2];
  logic [5:0] next_high [2];
  logic [6:0] next_low_ones [2];
  logic [6:0] next_high_ones [2];
  logic [5:0] refined [2];

  always_comb begin
    frame0    = (first[0] != second[0]) || (second[1] != decision[1]);
    frame1    = (first[1] != second[1]) || (second[0] != decision[0]);
    odd_frame = frame1 && !frame0 ? 1'b0 : 1'b1;
    even_flip = odd_frame ? first[0] != second[0] : first[1] != second[1];
    odd_flip  = odd_frame ? second[1] != decision[1] : second[0] != decision[0];

    all_done = 1'b1;
    for (int s = 0; s < 2; s++) begin
      logic g;
      g                 = s == 0 ? !odd_group : odd_group;
      next_low[s]       = low[s];
      next_high[s]      = high[s];
      next_low_ones[s]  = low_ones[s];
      next_high_ones[s] = high_ones[s];
      if (high[s] - low[s] > 6'd1) begin
        if (decision[g] == low_decision[s]) begin
          next_low[s]      = probe[s];
          next_low_ones[s] = total[g];
        end else begin
          next_high[s]      = probe[s];
          next_high_ones[s] = total[g];
        end
      end
      if (next_high[s] - next_low[s] > 6'd1) all_done = 1'b0;

      refined[s] = distance(low_ones[s]) <= distance(high_ones[s]) ? low[s] : high[s];
      if (distance(below_ones[s]) < distance(low_ones[s]) && distance(below_ones[s]) < distance(high_ones[s]))
        refined[s] = low[s] - 6'(low[s] != 6'd0);
      if (distance(total[g]) < distance(low_ones[s]) && distance(total[g]) < distance(high_ones[s])
          && distance(total[g]) < distance(below_ones[s]))
        refined[s] = high[s] + 6'(high[s] != 6'd63);
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running <= 1'b0;
      step    <= BOTH_LOW;
      {first, second, odd_group, retried, low_decision} <= '0;
      for (int s = 0; s < 2; s++) begin
        first_ones[s]  <= '0;
        second_ones[s] <= '0;
        probe[s]       <= '0;
        low[s]         <= '0;
        high[s]        <= '0;
        low_ones[s]    <= '0;
        high_ones[s]   <= '0;
        below_ones[s]  <= '0;
        code[s]        <= 6'd32;
      end
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;

      if (start) begin
        running  <= 1'b1;
        retried  <= 1'b0;
        step     <= BOTH_LOW;
        probe[0] <= 6'd0;
        probe[1] <= 6'd0;
      end else if (measured) begin
        case (step)
          BOTH_LOW: begin
            first         <= decision;
            first_ones[0] <= total[0];
            first_ones[1] <= total[1];
            probe[0]      <= 6'd63;
            step          <= EVEN_HIGH;
          end

          EVEN_HIGH: begin
            second         <= decision;
            second_ones[0] <= total[0];
            second_ones[1] <= total[1];
            probe[1]       <= 6'd63;
            step           <= BOTH_HIGH;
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
              low_ones[0]  <= odd_frame ? first_ones[0] : first_ones[1];
              high_ones[0] <= odd_frame ? second_ones[0] : second_ones[1];
              low_ones[1]  <= odd_frame ? second_ones[1] : second_ones[0];
              high_ones[1] <= odd_frame ? total[1] : total[0];
              low_decision <= odd_frame ? {second[1], first[0]} : {second[0], first[1]};
              probe[0]     <= 6'd31;
              probe[1]     <= 6'd31;
              step         <= BISECT;
            end
          end

          BISECT: begin
            for (int s = 0; s < 2; s++) begin
              low[s]       <= next_low[s];
              high[s]      <= next_high[s];
              low_ones[s]  <= next_low_ones[s];
              high_ones[s] <= next_high_ones[s];
              probe[s]     <= all_done ? next_low[s] - 6'(next_low[s] != 6'd0)
                                       : 6'((7'(next_low[s]) + 7'(next_high[s])) >> 1);
            end
            if (all_done) step <= BELOW;
          end

          BELOW: begin
            for (int s = 0; s < 2; s++) begin
              below_ones[s] <= total[s == 0 ? !odd_group : odd_group];
              probe[s]      <= high[s] + 6'(high[s] != 6'd63);
            end
            step <= ABOVE;
          end

          default: begin
            code[0] <= refined[0];
            code[1] <= refined[1];
            running <= 1'b0;
            done    <= 1'b1;
          end
        endcase
      end
    end

  assign trim_even = running ? probe[0] : code[0];
  assign trim_odd  = running ? probe[1] : code[1];

endmodule
