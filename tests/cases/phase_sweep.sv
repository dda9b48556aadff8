// A phase sweep over a pattern of codes given as a string, code 0 first.
module phase_sweep;
  import noonecho_pkg::*;

  logic clk = 1'b0, rst_n = 1'b0;
  logic start_rx = 1'b0, start_tx = 1'b0;
  logic far_good;
  logic signed [5:0] echo_vote;
  logic [PHASE_BITS-1:0] rx_phase, tx_phase;
  logic rx_write, tx_write, done, fail;
  string codes;
  int transmit, cycles;
  bit ended, failed;

  always #5 clk = !clk;

  phase phase (
    .clk, .rst_n, .start_rx, .start_tx, .acquire(1'b0), .alternate(1'b0), .rx_valid(1'b1), .far_good, .echo_vote,
    .rx_phase, .tx_phase, .rx_write, .tx_write, .done, .fail
  );

  // pass or sign of the swept code, a word late as in the lane
  always_ff @(posedge clk) begin
    far_good  <= codes[rx_phase] == "1";
    echo_vote <= codes[tx_phase] == "+" ? 6'sd8 : -6'sd8;
  end

  initial begin
    if (!$value$plusargs("codes=%s", codes) || codes.len() != PHASE_TOP + 1 || !$value$plusargs("transmit=%d", transmit)) begin
      $display("ERROR phase_sweep: +codes= of %0d characters and +transmit= are needed", PHASE_TOP + 1);
      $finish(1);
    end
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    if (transmit) start_tx = 1'b1;
    else          start_rx = 1'b1;
    @(negedge clk);
    {start_rx, start_tx} = '0;
    for (cycles = 0; cycles < 2000 && !ended; cycles++) begin
      @(negedge clk);
      ended  = done || fail;
      failed = fail;
    end
    @(negedge clk);
    $display("RESULT done %0d fail %0d code %0d", ended && !failed, ended && failed, transmit ? tx_phase : rx_phase);
    $finish;
  end

endmodule
