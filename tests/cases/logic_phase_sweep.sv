// Runs the phase module's receive sweep on a fixed map of passing rx codes (+map=, 16 hex digits,
// code 63 first) and prints the code it keeps, or that it failed. With +tx_map= it runs the transmit
// sweep instead, on a map of the codes whose echo agrees with our current bit, as the first end or with
// +second as the second.
`timescale 1ns/1ps
module logic_phase_sweep
  import noonecho_pkg::*;
;
  logic        clk = 1'b0, rst_n = 1'b0, start_rx = 1'b0, start_tx = 1'b0, far_good = 1'b0, second = 1'b0;
  logic        transmit;
  logic [63:0] map;
  logic signed [5:0] echo_vote = '0;
  logic [PHASE_BITS-1:0] rx_phase, tx_phase;
  logic        rx_write, tx_write, done, fail, low_class, failed;

  phase phase (.clk, .rst_n, .start_rx, .start_tx, .second, .acquire(1'b0), .alternate(1'b0), .rx_valid(1'b1),
               .far_good, .echo_vote, .rx_phase, .tx_phase, .rx_write, .tx_write, .done, .fail, .low_class);

  always #4 clk = !clk;

  // The far checker's verdict on the word sampled at the driven code, a word late.
  always @(posedge clk) far_good <= map[rx_phase];

  // Each word's full agreement or disagreement with our current bit at the driven tx code, a word late.
  always @(posedge clk) echo_vote <= map[tx_phase] ? 6'sd16 : -6'sd16;

  initial begin
    transmit = $value$plusargs("tx_map=%h", map);
    if (!transmit && !$value$plusargs("map=%h", map)) $fatal(1, "no +map=");
    second = $test$plusargs("second");
    #10 rst_n = 1'b1;
    @(posedge clk) if (transmit) start_tx <= 1'b1; else start_rx <= 1'b1;
    @(posedge clk) {start_rx, start_tx} <= '0;
    fork
      begin
        do @(posedge clk); while (!(done || fail));
        failed = fail;
        @(posedge clk);
        if (failed) $display("sweep failed");
        else if (transmit) $display("tx code %0d", tx_phase);
        else      $display("rx code %0d", rx_phase);
      end
      begin
        repeat (64 * 40) @(posedge clk);
        $display("sweep did not end");
      end
    join_any
    $finish;
  end
endmodule
