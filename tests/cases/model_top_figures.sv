// Prints three figures and a line of text.
module model_top_figures;
  initial begin
    $display("trained in 40 words");
    $display("margin_mv = -3.25");
    $display("converge_ui = 1840");
    $finish;
  end
endmodule
