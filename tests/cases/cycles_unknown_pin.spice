* a flop with a pin the bench does not drive
.subckt cycles_unknown_pin Q CLK D TEST VDD VSS
X0 Q VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends cycles_unknown_pin
