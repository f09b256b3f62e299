* a made-up sg13g2_mux2_1 with a port missing, for the pair measurement
.subckt sg13g2_mux2_1 X A0 A1 VDD VSS
R1 X A0 1k
R2 A1 VSS 1meg
.ends
