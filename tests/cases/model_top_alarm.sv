// Prints a figure and then an assertion failure.
module model_top_alarm;
  initial begin
    $display("margin_mv = 12.5");
    $display("ERROR link_model: a level at the slicer is out of range");
    $finish;
  end
endmodule
