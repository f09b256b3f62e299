/* a flow netlist in the form Yosys and OpenROAD write it */
module central(clk, d, q);
  input clk;
  input d;
  output q;
  wire n1, n2;
  // sg13g2_dfrbp_1 commented_out (.CLK(clk));
  (* src = "central.v:20.1-20.60" *)
  apt_dfsbp_1 apt_dfsbp_1_0 (.CLK(clk), .D(d), .SET_B(1'b1), .Q(n1), .Q_N());
  (* src = "central.v:21.1-21.60" *)
  apt_dfsbp_1 apt_dfsbp_1_1 (.CLK(clk), .D(n1), .SET_B(1'b1), .Q(n2), .Q_N());
  apt_dfsbp_1 \bank.flop[2]  (.CLK(clk),
    .D(n2),
    .SET_B(1'b1),
    .Q(q),
    .Q_N());
  sg13g2_xor2_1 _1_ (.A(n1), .B(n2), .X());
  sg13g2_xor2_1 _2_ (.A(n1), .B(n2), .X());
  sg13g2_buf_1 output1 (.A(n2), .X(q));
  assign q = n2;
endmodule
