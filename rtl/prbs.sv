// PRBS7 and PRBS15 generator and checkers of one lane.
module prbs
  import noonecho_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        role,            // 0 sends PRBS7 and checks PRBS15, 1 the reverse
  output logic [15:0] tx_data,         // the generator's state is tx_data[15:1]
  input  logic [15:0] rx_data,
  input  logic        rx_valid,
  input  logic        count_errors,
  output logic        lock7,
  output logic        lock15,
  output logic        far_good,        // the last word passed the far polynomial, a word late
  output logic [15:0] far_errors       // saturating bit-error count of the far polynomial
);

  // GENERATOR
  logic [30:0] step;
  logic        stuck;

  assign step  = prbs_word(tx_data[15:1], role);
  assign stuck = role ? step[30:16] == '0 : step[30:24] == '0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)     tx_data <= '1;
    else if (stuck) tx_data <= '1;
    else            tx_data <= step[15:0];

  // CHECKERS
  // No seed is needed, and an all-zero word, which passes the check, is refused separately.
  // Each word's result is registered before the lock and the error count use it.
  logic [14:0] history;
  logic [31:0] errors;
  logic [15:0] far_bit_errors;
  logic        good7, good15, valid_word;
  logic [4:0]  word_errors;
  logic [1:0]  good_run7, bad_run7, good_run15, bad_run15;

  assign errors         = prbs_errors(history, rx_data);
  assign far_bit_errors = role ? errors[15:0] : errors[31:16];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history     <= '0;
      good7       <= 1'b0;
      good15      <= 1'b0;
      valid_word  <= 1'b0;
      word_errors <= '0;
    end else begin
      if (rx_valid) history <= rx_data[15:1];
      good7       <= rx_valid && errors[15:0] == '0 && rx_data != '0;
      good15      <= rx_valid && errors[31:16] == '0 && rx_data != '0;
      valid_word  <= rx_valid;
      word_errors <= 5'($countones(far_bit_errors));
    end

  assign far_good = role ? good7 : good15;

  // LOCK
  // Four good words in a row lock a checker, four words that fail or are missing unlock it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {good_run7, bad_run7, good_run15, bad_run15} <= '0;
      lock7  <= 1'b0;
      lock15 <= 1'b0;
    end else begin
      good_run7  <= good7  ? (good_run7  == 2'd3 ? 2'd3 : good_run7  + 2'd1) : 2'd0;
      bad_run7   <= good7  ? 2'd0 : (bad_run7  == 2'd3 ? 2'd3 : bad_run7  + 2'd1);
      good_run15 <= good15 ? (good_run15 == 2'd3 ? 2'd3 : good_run15 + 2'd1) : 2'd0;
      bad_run15  <= good15 ? 2'd0 : (bad_run15 == 2'd3 ? 2'd3 : bad_run15 + 2'd1);
      if (good7 && good_run7 == 2'd3)        lock7 <= 1'b1;
      else if (!good7 && bad_run7 == 2'd3)   lock7 <= 1'b0;
      if (good15 && good_run15 == 2'd3)      lock15 <= 1'b1;
      else if (!good15 && bad_run15 == 2'd3) lock15 <= 1'b0;
    end

  // ERROR COUNT
  logic [16:0] error_sum;

  assign error_sum = 17'(far_errors) + 17'(word_errors);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) far_errors <= '0;
    else if (!count_errors) far_errors <= '0;
    else if (valid_word) far_errors <= error_sum[16] ? 16'hffff : error_sum[15:0];

endmodule
