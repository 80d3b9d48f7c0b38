lintel arc bench: CLK to Q delay, transition, internal energy and CLK charge at one slew and load

* Run inside a run folder that lintel::write_run fills. Rising CLK edges follow the
* power-up state Q = 0: the first warms the cell, the second gives the Q fall and edge
* rise_edge the Q rise (the third for a divide by 2, the fourth for a 2/3 cell with MC
* high). The CLK ramp is straight, and its 20 to 80 % time is slew.
.include corner.spice
.include params.spice
.include cell.spice

.param ramp = {slew / 0.6}
.param period = {2 * half}
.param t1 = 0.2n
.csparam supply = {vdd}
.csparam ramp = {ramp}
.csparam half = {half}
.csparam period = {period}
.csparam t1 = {t1}
.csparam cload = {cload}
.csparam qedge = {qedge}
.csparam rise_edge = {rise_edge}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 pulse(0 {vdd} {t1} {ramp} {ramp} {half - ramp} {period})
Cload Q 0 {cload}

.control
set num_threads=1
let stop = t1 + rise_edge * period
* The step limit is a fifth of the faster of the CLK ramp and qedge, the fastest Q
* edge that the bench resolves (14 ps, spec/char.tcl), kept off round numbers:
* with steps of exactly 1 ps, ngspice 45 can land 1e-24 s short of a source breakpoint
* and stop with "timestep too small". A limit of a fifth of the ramp alone put Q's 20
* to 80 % points up to 20 % off at slow ramps and light loads.
let step = 0.19731 * min(ramp, qedge)
tran $&step $&stop 0 $&step

let mid = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply

* delays and transitions
meas tran delay_fall trig v(clk) val=$&mid rise=2 targ v(q) val=$&mid fall=1
meas tran delay_rise trig v(clk) val=$&mid rise=$&rise_edge targ v(q) val=$&mid rise=2
meas tran slew_fall trig v(q) val=$&high fall=1 targ v(q) val=$&low fall=1
meas tran slew_rise trig v(q) val=$&low rise=2 targ v(q) val=$&high rise=2

* supply charge in each half period, from the start of its CLK ramp
let guard = 5p
let rise2 = t1 + period - guard
let fall2 = t1 + period + half - guard
let rise3 = t1 + (rise_edge - 1) * period - guard
let fall3 = t1 + (rise_edge - 1) * period + half - guard
meas tran charge_qfall integ i(vdd) from=$&rise2 to=$&fall2
meas tran charge_clkfall integ i(vdd) from=$&fall2 to=$&rise3
meas tran charge_qrise integ i(vdd) from=$&rise3 to=$&fall3

* Leakage from the quiet last 200 ps of each half period.
let quiet = 200p
let q1 = fall2 - quiet
let q2 = rise3 - quiet
let q3 = fall3 - quiet
meas tran leak_qfall avg i(vdd) from=$&q1 to=$&fall2
meas tran leak_clkfall avg i(vdd) from=$&q2 to=$&rise3
meas tran leak_qrise avg i(vdd) from=$&q3 to=$&fall3

* CLK pin charge over each ramp and the 200 ps after it
let clk_rise_end = rise3 + guard + ramp + 200p
let clk_fall_end = fall3 + guard + ramp + 200p
meas tran charge_clkpin_rise integ i(vclk) from=$&rise3 to=$&clk_rise_end
meas tran charge_clkpin_fall integ i(vclk) from=$&fall3 to=$&clk_fall_end

* Supply current flows out of Vdd, so its ngspice current is negative.
let window = half
let energy_qfall = -supply * (charge_qfall - leak_qfall * window)
let energy_qrise = -supply * (charge_qrise - leak_qrise * window) - cload * supply * supply
let energy_clkfall = -supply * (charge_clkfall - leak_clkfall * window)
let cap_clk_rise = -charge_clkpin_rise / supply
let cap_clk_fall = charge_clkpin_fall / supply

echo figure delay_rise = $&delay_rise
echo figure delay_fall = $&delay_fall
echo figure slew_rise = $&slew_rise
echo figure slew_fall = $&slew_fall
echo figure energy_qrise = $&energy_qrise
echo figure energy_qfall = $&energy_qfall
echo figure energy_clkfall = $&energy_clkfall
echo figure cap_clk_rise = $&cap_clk_rise
echo figure cap_clk_fall = $&cap_clk_fall
echo figure done = 1
.endc
.end
