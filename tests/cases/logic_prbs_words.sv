`timescale 1ns/1ps
module logic_prbs_words;
  logic        clk = 1'b0, rst_n = 1'b0, role = 1'b0;
  logic [15:0] tx_data, far_data, rx_data = '0, far_errors;
  logic        rx_valid = 1'b0, lock7, lock15, far_good;
  int          flip = -1;

  // The far instance sends the other polynomial, which reaches this one with a flipped bit in the word +flip=N.
  prbs near (.clk, .rst_n, .role, .tx_data, .rx_data, .rx_valid, .count_errors(role ? lock7 : lock15),
             .lock7, .lock15, .far_good, .far_errors);
  prbs far (.clk, .rst_n, .role(!role), .tx_data(far_data), .rx_data(16'h0),
            .rx_valid(1'b0), .count_errors(1'b0), .lock7(), .lock15(), .far_good(), .far_errors());

  always #4 clk = !clk;

  int word_count = 0;
  always @(posedge clk) if (rst_n) begin
    $display("word %0d %0d lock7 %0d lock15 %0d errors %0d", word_count, tx_data, lock7, lock15, far_errors);
    rx_data  <= word_count == flip ? far_data ^ 16'h0100 : far_data;
    rx_valid <= 1'b1;
    word_count++;
  end

  initial begin
    if (!$value$plusargs("role=%d", role)) role = 1'b0;
    void'($value$plusargs("flip=%d", flip));
    #10 rst_n = 1'b1;
    repeat (40) @(posedge clk);
    #1 $finish;
  end
endmodule
