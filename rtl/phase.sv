// Receive phase centring on the far end's PRBS, and the transmit delay trim on our own echo.
module phase
  import noonecho_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start_rx,
  input  logic              start_tx,
  input  logic              rx_valid,
  input  logic              far_good,        // last word passed the far checker, a word late
  input  logic signed [5:0] echo_vote,       // last word's agreement with our current bit, a word late
  output logic [4:0]        rx_phase,
  output logic [4:0]        tx_phase,
  output logic              rx_write,        // rx_phase is the lane's
  output logic              tx_write,        // tx_phase is the lane's
  output logic              done,
  output logic              fail
);

  localparam int WINDOW_WORDS = 8;

  // The receive sweep passes a code whose every word passes the far checker, and centres on
  // the widest run of passing codes. The transmit sweep classes each code by the sign of the
  // echo's agreement with our current bit, and centres on the widest run of one sign, which
  // keeps our own edge farthest from the sampling instant within the code's range.

  // WINDOW
  // far_good and echo_vote come registered from their words, so the valid flag is delayed to match.
  logic [4:0]        timer;
  logic              all_good;
  logic signed [9:0] vote_sum;
  logic              running, transmit, measured, valid_word;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) valid_word <= 1'b0;
    else        valid_word <= rx_valid;

  assign measured = running && valid_word && timer == 5'(SETTLE_WORDS + WINDOW_WORDS - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer    <= '0;
      all_good <= 1'b1;
      vote_sum <= '0;
    end else if (start_rx || start_tx || !running || measured) begin
      timer    <= '0;
      all_good <= 1'b1;
      vote_sum <= '0;
    end else if (valid_word) begin
      timer <= timer + 5'd1;
      if (timer >= 5'(SETTLE_WORDS)) begin
        all_good <= all_good && far_good;
        vote_sum <= vote_sum + 10'(echo_vote);
      end
    end

  // SWEEP
  logic [4:0] probe, run_start, best_start;
  logic [5:0] run_length, best_length;
  logic       run_sign;
  logic [4:0] rx_code, tx_code;
  logic       pass, sign, extend;
  logic [4:0] next_start, centre;
  logic [5:0] next_length;

  always_comb begin
    sign        = vote_sum + 10'(echo_vote) >= 0;
    pass        = transmit || (all_good && far_good);
    extend      = run_length != '0 && (!transmit || sign == run_sign);
    next_start  = extend ? run_start : probe;
    next_length = !pass ? 6'd0 : extend ? run_length + 6'd1 : 6'd1;
    if (next_length > best_length) centre = 5'(6'(next_start) + ((next_length - 6'd1) >> 1));
    else                           centre = 5'(6'(best_start) + ((best_length - 6'd1) >> 1));
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running     <= 1'b0;
      transmit    <= 1'b0;
      probe       <= '0;
      {run_start, best_start, run_length, best_length, run_sign} <= '0;
      rx_code     <= 5'd16;
      tx_code     <= 5'd16;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;

      if (start_rx || start_tx) begin
        running     <= 1'b1;
        transmit    <= start_tx;
        probe       <= '0;
        run_length  <= '0;
        best_length <= '0;
      end else if (measured) begin
        run_start   <= next_start;
        run_length  <= next_length;
        run_sign    <= sign;
        if (next_length > best_length) begin
          best_start  <= next_start;
          best_length <= next_length;
        end

        if (probe == 5'd31) begin
          running <= 1'b0;
          if (next_length == '0 && best_length == '0) begin
            fail <= 1'b1;
            if (transmit) tx_code <= 5'd16;
            else          rx_code <= 5'd16;
          end else begin
            done <= 1'b1;
            if (transmit) tx_code <= centre;
            else          rx_code <= centre;
          end
        end else begin
          probe <= probe + 5'd1;
        end
      end
    end

  // The swept code drives its clock while the sweep runs.
  assign rx_phase = running && !transmit ? probe : rx_code;
  assign tx_phase = running && transmit  ? probe : tx_code;
  assign rx_write = (running || done || fail) && !transmit;
  assign tx_write = (running || done || fail) && transmit;

endmodule
