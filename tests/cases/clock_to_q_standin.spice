* A made-up flop for the clock_to_q tests: an XSPICE d_dff whose Q rises 100 ps and falls 200 ps after the
* clock's edge crosses 0.6 V, with 1 ps bridges in and out.
.subckt apt_standin_1 Q Q_N CLK D SET_B VDD VSS
Ain [CLK D] [clock data] to_digital
Aflop data clock zero zero state state_n flop
Aout [state state_n] [Q Q_N] to_analog
Azero zero low
Rset SET_B VSS 1meg
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=1p t_fall=1p)
.model flop d_dff(clk_delay=0 rise_delay=100p fall_delay=200p)
.model low d_pulldown(load=1p)
.ends
