* A made-up flop whose Q never moves, for the clock_to_q tests
.subckt apt_standin_1 Q Q_N CLK D SET_B VDD VSS
R1 Q VSS 1k
R2 Q_N VDD 1k
R3 CLK VSS 1meg
R4 D VSS 1meg
R5 SET_B VSS 1meg
.ends
