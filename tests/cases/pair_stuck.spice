* a made-up sg13g2_mux2_1 whose X never moves, for the pair measurement
.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
R1 X VSS 1k
R2 A0 VSS 1meg
R3 A1 VSS 1meg
R4 S VSS 1meg
.ends
