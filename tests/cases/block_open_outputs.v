// two flops, the second with both outputs open, which synthesis removes
module open_outputs (clk, d, set_n, q);
    input clk, d, set_n;
    output q;

    apt_dfsbp_1 used (.CLK(clk), .D(d), .SET_B(set_n), .Q(q), .Q_N());
    apt_dfsbp_1 unused (.CLK(clk), .D(d), .SET_B(set_n), .Q(), .Q_N());
endmodule
