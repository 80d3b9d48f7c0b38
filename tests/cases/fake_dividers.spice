* Ideal dividers for the tests of the rate bench and its division judge. Each samples CLK
* through an ADC bridge at clk_mid and drives Q through a DAC bridge whose levels
* are q_bottom_volts and q_top_volts, with the flip-flop delays q_rise_delay and q_fall_delay.
.model clock_in adc_bridge(in_low = {clk_mid} in_high = {clk_mid} rise_delay = 1e-15 fall_delay = 1e-15)
.model q_out dac_bridge(out_low = {q_bottom_volts} out_high = {q_top_volts}
+ out_undef = {(q_top_volts + q_bottom_volts) / 2} t_rise = 10p t_fall = 10p)
.model flop d_dff(clk_delay = 1e-15 rise_delay = {q_rise_delay} fall_delay = {q_fall_delay} ic = 0)

.subckt fake_div2 CLK Q VDD VSS
Aclock [CLK] [clock] clock_in
Aflop toggle clock NULL NULL state toggle flop
Aout [state] [Q] q_out
.ends

* A takes NOR(A, B) and B takes A, so the states run 00, 10, 01 and Q = A is high one
* input period in three.
.model nor_gate d_nor(rise_delay = 1e-15 fall_delay = 1e-15)

.subckt fake_div3 CLK Q VDD VSS
Aclock [CLK] [clock] clock_in
Anor [first second] first_next nor_gate
Afirst first_next clock NULL NULL first first_bar flop
Asecond first clock NULL NULL second second_bar flop
Aout [first] [Q] q_out
.ends

.subckt fake_div4 CLK Q VDD VSS
Aclock [CLK] [clock] clock_in
Afirst first_toggle clock NULL NULL first first_toggle flop
Asecond second_toggle first_toggle NULL NULL state second_toggle flop
Aout [state] [Q] q_out
.ends

* Ideal dividers whose Q is a stored node, driven from the flip-flop only while CLK is
* high (float_low) or low (float_high). While it floats, Q settles towards
* vdd * leak_down / (leak_up + leak_down) with the time constant store * (leak_up || leak_down).
.model drive_switch sw(vt = {clk_mid} vh = 0 ron = 1 roff = 1e15)

.subckt fake_float_low_div2 CLK Q VDD VSS
Aclock [CLK] [clock] clock_in
Aflop toggle clock NULL NULL state toggle flop
Aout [state] [drive] q_out
Sdrive drive Q CLK VSS drive_switch
Cstore Q VSS {store}
Rup VDD Q {leak_up}
Rdown Q VSS {leak_down}
.ends

.subckt fake_float_high_div2 CLK Q VDD VSS
Aclock [CLK] [clock] clock_in
Aflop toggle clock NULL NULL state toggle flop
Aout [state] [drive] q_out
Sdrive drive Q VDD CLK drive_switch
Cstore Q VSS {store}
Rup VDD Q {leak_up}
Rdown Q VSS {leak_down}
.ends
