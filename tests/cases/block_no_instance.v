module central(clk);
  input clk;
  wire n1;
  assign n1 = clk;
endmodule
