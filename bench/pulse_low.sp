lintel pulse bench: one short low CLK pulse among normal phases

* Run inside a run folder that lintel::write_run fills. From the power-up state 0 the
* cell takes edges rising CLK edges (3 to 5). The low phase before edge pulse (2, 3 or
* 4, before the last edge) lasts width (50 % to 50 %) and every other phase half, so
* the short pulse ends the edge that leaves the state after pulse - 1 edges. q1 to q5
* are Q after each edge, read 5 ps before the next rising ramp, or before the end of
* the low phase after the last edge, where the run stops; the reads past the last edge
* repeat that one. Each level is read after the following high and low phases. A pulse
* narrower than the ramp is a triangle with the same slopes, so its 50 % points are
* still width apart.
.include corner.spice
.include params.spice
.include cell.spice

.param ramp = {slew / 0.6}
.func low(i) {i == pulse ? width : half}
.func climb(w) {min(ramp, (ramp + w) / 2)}
.func dip(w) {vdd - vdd * climb(w) / ramp}
.func bottom(w) {max(w, climb(w) + 0.1p)}

* r is where each high phase starts, and rise where each rising ramp does
.param r1 = 0.2n
.param r2 = {r1 + half + low(2)}
.param r3 = {r2 + half + low(3)}
.param r4 = {r3 + half + low(4)}
.param r5 = {r4 + half + low(5)}
.param rise2 = {r1 + half + bottom(low(2))}
.param rise3 = {r2 + half + bottom(low(3))}
.param rise4 = {r3 + half + bottom(low(4))}
.param rise5 = {r4 + half + bottom(low(5))}
.param stop = {edges == 3 ? r3 + 2 * half : edges == 4 ? r4 + 2 * half : r5 + 2 * half}
.csparam rise2 = {rise2}
.csparam rise3 = {rise3}
.csparam rise4 = {rise4}
.csparam rise5 = {rise5}
.csparam stop = {stop}
.csparam ramp = {ramp}
.csparam width = {width}
.csparam pulseedge = {pulseedge}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 pwl(0 0 {r1} 0 {r1 + ramp} {vdd}
+ {r1 + half} {vdd} {r1 + half + climb(low(2))} {dip(low(2))} {rise2} {dip(low(2))} {rise2 + climb(low(2))} {vdd}
+ {r2 + half} {vdd} {r2 + half + climb(low(3))} {dip(low(3))} {rise3} {dip(low(3))} {rise3 + climb(low(3))} {vdd}
+ {r3 + half} {vdd} {r3 + half + climb(low(4))} {dip(low(4))} {rise4} {dip(low(4))} {rise4 + climb(low(4))} {vdd}
+ {r4 + half} {vdd} {r4 + half + climb(low(5))} {dip(low(5))} {rise5} {dip(low(5))} {rise5 + climb(low(5))} {vdd}
+ {r5 + half} {vdd} {r5 + half + ramp} 0 {stop + 1n} 0)
Xload qb Q VDD VSS sg13g2_inv_1

.control
set num_threads=1
* The step limit is a fifth of the fastest of the CLK ramp, the short pulse and
* pulseedge (20 ps, spec/char.tcl), kept off round numbers: with steps of exactly 1 ps,
* ngspice 45 can land 1e-24 s short of a source breakpoint and stop with "timestep too
* small". A fifth of the ramp and the pulse alone, 24.8 ps for a 126 ps low pulse at
* 233.5 ps slews, left Q 7 % of VDD above where 0.197 ps steps put it after the pulse.
let step = 0.19731 * min(min(ramp, width), pulseedge)
tran $&step $&stop 0 $&step
let end = stop - 5p
let s1 = min(rise2 - 5p, end)
let s2 = min(rise3 - 5p, end)
let s3 = min(rise4 - 5p, end)
let s4 = min(rise5 - 5p, end)
let s5 = end
meas tran q1 find v(q) at=$&s1
meas tran q2 find v(q) at=$&s2
meas tran q3 find v(q) at=$&s3
meas tran q4 find v(q) at=$&s4
meas tran q5 find v(q) at=$&s5
echo figure q1 = $&q1
echo figure q2 = $&q2
echo figure q3 = $&q3
echo figure q4 = $&q4
echo figure q5 = $&q5
echo figure done = 1
.endc
.end
