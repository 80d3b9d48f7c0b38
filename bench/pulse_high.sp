lintel pulse bench: one short high CLK pulse among normal phases

* Run inside a run folder that lintel::write_run fills. From the power-up state 0 the
* cell takes edges rising CLK edges (3 to 5). The high phase after edge pulse (2, 3 or
* 4, before the last edge) lasts width (50 % to 50 %) and every other phase half, so
* the short pulse starts with the edge that leaves the state after pulse - 1 edges. q1
* to q5 are Q after each edge, read 5 ps before the next rising ramp, or before the end
* of the low phase after the last edge, where the run stops; the reads past the last
* edge repeat that one. Each level is read after the following low phase. A pulse
* narrower than the ramp is a triangle with the same slopes, so its 50 % points are
* still width apart.
.include corner.spice
.include params.spice
.include cell.spice

.param ramp = {slew / 0.6}
.func high(i) {i == pulse ? width : half}
.func climb(w) {min(ramp, (ramp + w) / 2)}
.func peak(w) {vdd * climb(w) / ramp}
.func top(w) {max(w, climb(w) + 0.1p)}

* r is where each rising ramp starts
.param r1 = 0.2n
.param r2 = {r1 + high(1) + half}
.param r3 = {r2 + high(2) + half}
.param r4 = {r3 + high(3) + half}
.param r5 = {r4 + high(4) + half}
.param r6 = {r5 + high(5) + half}
.param stop = {edges == 3 ? r4 : edges == 4 ? r5 : r6}
.csparam r2 = {r2}
.csparam r3 = {r3}
.csparam r4 = {r4}
.csparam r5 = {r5}
.csparam stop = {stop}
.csparam ramp = {ramp}
.csparam width = {width}
.csparam pulseedge = {pulseedge}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 pwl(0 0
+ {r1} 0 {r1 + ramp} {vdd} {r1 + half} {vdd} {r1 + half + ramp} 0
+ {r2} 0 {r2 + climb(high(2))} {peak(high(2))} {r2 + top(high(2))} {peak(high(2))} {r2 + top(high(2)) + climb(high(2))} 0
+ {r3} 0 {r3 + climb(high(3))} {peak(high(3))} {r3 + top(high(3))} {peak(high(3))} {r3 + top(high(3)) + climb(high(3))} 0
+ {r4} 0 {r4 + climb(high(4))} {peak(high(4))} {r4 + top(high(4))} {peak(high(4))} {r4 + top(high(4)) + climb(high(4))} 0
+ {r5} 0 {r5 + ramp} {vdd} {r5 + half} {vdd} {r5 + half + ramp} 0
+ {stop + 1n} 0)
Xload qb Q VDD VSS sg13g2_inv_1

.control
set num_threads=1
* The step limit is a fifth of the fastest of the CLK ramp, the short pulse and
* pulseedge (20 ps, spec/char.tcl), kept off round numbers: with steps of exactly 1 ps,
* ngspice 45 can land 1e-24 s short of a source breakpoint and stop with "timestep too
* small" (bench/pulse_low.sp says what a longer step missed).
let step = 0.19731 * min(min(ramp, width), pulseedge)
tran $&step $&stop 0 $&step
let end = stop - 5p
let s1 = min(r2 - 5p, end)
let s2 = min(r3 - 5p, end)
let s3 = min(r4 - 5p, end)
let s4 = min(r5 - 5p, end)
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
