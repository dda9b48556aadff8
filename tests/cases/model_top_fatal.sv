// Prints a figure and then stops with a fatal error.
module model_top_fatal;
  initial begin
    $display("margin_mv = 12.5");
    $fatal(1, "the parameter file is missing");
  end
endmodule
