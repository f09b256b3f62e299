* Q held low and Q_N held high whatever the clock, data and reset do
.subckt char_stuck Q Q_N CLK D RESET_B VDD VSS
X0 Q VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Q_N VSS VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends char_stuck
