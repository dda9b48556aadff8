// Prints a figure that is not a number.
module model_top_garbled;
  initial begin
    $display("margin_mv = nan");
    $finish;
  end
endmodule
