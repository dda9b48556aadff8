// Pull-up, then pull-down code search of the lane in training against its calibration comparator.
module impedance_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       compare,         // calibration node above VDD/2
  output logic [4:0] pu,
  output logic [4:0] pd,
  output logic       select_pd,
  output logic       busy,
  output logic       done,
  output logic       fail
);

  localparam int SETTLE    = 4;
  localparam int DECISIONS = 16;
  localparam int LAST      = SETTLE + DECISIONS - 1;
  localparam logic [4:0] HALF = 5'(DECISIONS / 2);

  // COMPARATOR SYNCHRONISER
  logic [1:0] compare_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) compare_sync <= '0;
    else        compare_sync <= {compare_sync[0], compare};

  // MAJORITY WINDOW
  logic [4:0] timer, ones, total;
  logic       running, measured, decision;

  assign total    = ones + 5'(compare_sync[1]);
  assign measured = running && timer == 5'(LAST);
  assign decision = total > HALF;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer <= '0;
      ones  <= '0;
    end else if (start || !running || measured) begin
      timer <= '0;
      ones  <= '0;
    end else begin
      timer <= timer + 5'd1;
      if (timer >= 5'(SETTLE)) ones <= total;
    end

  function automatic logic [4:0] distance(input logic [4:0] count);
    return count > HALF ? count - HALF : HALF - count;
  endfunction

  // SEARCH
  // Both ends of the range are measured first, and a leg without a flip between them is
  // refused. The bisection then keeps a flip between its bounds, so the final code and its
  // neighbour always straddle the threshold. Of the two, the one whose count lies nearer
  // half the decisions is kept.
  typedef enum logic [1:0] {LOW_END, HIGH_END, BISECT} step_t;

  step_t      step;
  logic [4:0] probe, low, high, low_ones, high_ones;
  logic       low_decision;
  logic [4:0] pu_code, pd_code;
  logic [4:0] next_low, next_high, next_low_ones, next_high_ones;

  always_comb begin
    next_low       = low;
    next_high      = high;
    next_low_ones  = low_ones;
    next_high_ones = high_ones;
    if (decision == low_decision) begin
      next_low      = probe;
      next_low_ones = total;
    end else begin
      next_high      = probe;
      next_high_ones = total;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running   <= 1'b0;
      step      <= LOW_END;
      select_pd <= 1'b0;
      probe     <= '0;
      {low, high, low_ones, high_ones, low_decision} <= '0;
      pu_code   <= 5'd16;
      pd_code   <= 5'd16;
      done      <= 1'b0;
      fail      <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;

      // a search that fails leaves its lane at mid-scale
      if (start) begin
        running   <= 1'b1;
        step      <= LOW_END;
        select_pd <= 1'b0;
        probe     <= 5'd0;
        pu_code   <= 5'd16;
        pd_code   <= 5'd16;
      end else if (measured) begin
        case (step)
          LOW_END: begin
            low          <= probe;
            low_ones     <= total;
            low_decision <= decision;
            probe        <= 5'd31;
            step         <= HIGH_END;
          end

          HIGH_END: begin
            high      <= probe;
            high_ones <= total;
            probe     <= 5'((6'(low) + 6'(probe)) >> 1);
            step      <= BISECT;
            if (decision == low_decision) begin
              running <= 1'b0;
              fail    <= 1'b1;
            end
          end

          default: begin
            low       <= next_low;
            high      <= next_high;
            low_ones  <= next_low_ones;
            high_ones <= next_high_ones;
            probe     <= 5'((6'(next_low) + 6'(next_high)) >> 1);

            if (next_high - next_low == 5'd1) begin
              if (!select_pd) begin
                pu_code   <= distance(next_low_ones) <= distance(next_high_ones) ? next_low : next_high;
                select_pd <= 1'b1;
                probe     <= 5'd0;
                step      <= LOW_END;
              end else begin
                pd_code <= distance(next_low_ones) <= distance(next_high_ones) ? next_low : next_high;
                running <= 1'b0;
                done    <= 1'b1;
              end
            end
          end
        endcase
      end
    end

  // The code under test drives its own leg while a search runs.
  assign pu = running && !select_pd ? probe : pu_code;
  assign pd = running && select_pd  ? probe : pd_code;
  assign busy = running;

endmodule
