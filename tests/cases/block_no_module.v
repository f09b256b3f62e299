// a netlist cut off before its module
sg13g2_buf_1 output1 (.A(n2), .X(q));
