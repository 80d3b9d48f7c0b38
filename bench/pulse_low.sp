lintel pulse bench: short low CLK phases among normal ones

* Run inside a run folder that lintel::write_run fills. From the power-up state 0 the
* cell takes edges rising CLK edges (3 to 16). The low phases before edges pulse to
* pulse + count - 1 (pulse 2 to 4, before the last edge) last width (50 % to 50 %) and
* every other phase half: count 1 is one short pulse, and a longer count a periodic
* clock from the short phase on. The first short phase ends the edge that leaves the
* state after pulse - 1 edges. qN is Q after edge N, read 5 ps before the next rising
* ramp, or before the end of the low phase after the last edge, where the run stops;
* the reads past the last edge repeat that one. Each level is read after the
* following high and low phases. A phase narrower than the ramp is a triangle with
* the same slopes, so its 50 % points are still width apart.
.include corner.spice
.include params.spice
.include cell.spice

.param ramp = {slew / 0.6}
.func low(i) {i >= pulse && i < pulse + count ? width : half}
.func climb(w) {min(ramp, (ramp + w) / 2)}
.func dip(w) {vdd - vdd * climb(w) / ramp}
.func bottom(w) {max(w, climb(w) + 0.1p)}

* r is where each high phase starts, and rise where each rising ramp does. The run
* stops two normal phases after r of the last edge; every short phase comes before it.
.param r1 = 0.2n
.param r2 = {r1 + half + low(2)}
.param r3 = {r2 + half + low(3)}
.param r4 = {r3 + half + low(4)}
.param r5 = {r4 + half + low(5)}
.param r6 = {r5 + half + low(6)}
.param r7 = {r6 + half + low(7)}
.param r8 = {r7 + half + low(8)}
.param r9 = {r8 + half + low(9)}
.param r10 = {r9 + half + low(10)}
.param r11 = {r10 + half + low(11)}
.param r12 = {r11 + half + low(12)}
.param r13 = {r12 + half + low(13)}
.param r14 = {r13 + half + low(14)}
.param r15 = {r14 + half + low(15)}
.param r16 = {r15 + half + low(16)}
.param rise2 = {r1 + half + bottom(low(2))}
.param rise3 = {r2 + half + bottom(low(3))}
.param rise4 = {r3 + half + bottom(low(4))}
.param rise5 = {r4 + half + bottom(low(5))}
.param rise6 = {r5 + half + bottom(low(6))}
.param rise7 = {r6 + half + bottom(low(7))}
.param rise8 = {r7 + half + bottom(low(8))}
.param rise9 = {r8 + half + bottom(low(9))}
.param rise10 = {r9 + half + bottom(low(10))}
.param rise11 = {r10 + half + bottom(low(11))}
.param rise12 = {r11 + half + bottom(low(12))}
.param rise13 = {r12 + half + bottom(low(13))}
.param rise14 = {r13 + half + bottom(low(14))}
.param rise15 = {r14 + half + bottom(low(15))}
.param rise16 = {r15 + half + bottom(low(16))}
.param stop = {r1 + 2 * edges * half - count * (half - width)}
.csparam rise2 = {rise2}
.csparam rise3 = {rise3}
.csparam rise4 = {rise4}
.csparam rise5 = {rise5}
.csparam rise6 = {rise6}
.csparam rise7 = {rise7}
.csparam rise8 = {rise8}
.csparam rise9 = {rise9}
.csparam rise10 = {rise10}
.csparam rise11 = {rise11}
.csparam rise12 = {rise12}
.csparam rise13 = {rise13}
.csparam rise14 = {rise14}
.csparam rise15 = {rise15}
.csparam rise16 = {rise16}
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
+ {r5 + half} {vdd} {r5 + half + climb(low(6))} {dip(low(6))} {rise6} {dip(low(6))} {rise6 + climb(low(6))} {vdd}
+ {r6 + half} {vdd} {r6 + half + climb(low(7))} {dip(low(7))} {rise7} {dip(low(7))} {rise7 + climb(low(7))} {vdd}
+ {r7 + half} {vdd} {r7 + half + climb(low(8))} {dip(low(8))} {rise8} {dip(low(8))} {rise8 + climb(low(8))} {vdd}
+ {r8 + half} {vdd} {r8 + half + climb(low(9))} {dip(low(9))} {rise9} {dip(low(9))} {rise9 + climb(low(9))} {vdd}
+ {r9 + half} {vdd} {r9 + half + climb(low(10))} {dip(low(10))} {rise10} {dip(low(10))} {rise10 + climb(low(10))} {vdd}
+ {r10 + half} {vdd} {r10 + half + climb(low(11))} {dip(low(11))} {rise11} {dip(low(11))} {rise11 + climb(low(11))} {vdd}
+ {r11 + half} {vdd} {r11 + half + climb(low(12))} {dip(low(12))} {rise12} {dip(low(12))} {rise12 + climb(low(12))} {vdd}
+ {r12 + half} {vdd} {r12 + half + climb(low(13))} {dip(low(13))} {rise13} {dip(low(13))} {rise13 + climb(low(13))} {vdd}
+ {r13 + half} {vdd} {r13 + half + climb(low(14))} {dip(low(14))} {rise14} {dip(low(14))} {rise14 + climb(low(14))} {vdd}
+ {r14 + half} {vdd} {r14 + half + climb(low(15))} {dip(low(15))} {rise15} {dip(low(15))} {rise15 + climb(low(15))} {vdd}
+ {r15 + half} {vdd} {r15 + half + climb(low(16))} {dip(low(16))} {rise16} {dip(low(16))} {rise16 + climb(low(16))} {vdd}
+ {r16 + half} {vdd} {r16 + half + ramp} 0)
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
let s5 = min(rise6 - 5p, end)
let s6 = min(rise7 - 5p, end)
let s7 = min(rise8 - 5p, end)
let s8 = min(rise9 - 5p, end)
let s9 = min(rise10 - 5p, end)
let s10 = min(rise11 - 5p, end)
let s11 = min(rise12 - 5p, end)
let s12 = min(rise13 - 5p, end)
let s13 = min(rise14 - 5p, end)
let s14 = min(rise15 - 5p, end)
let s15 = min(rise16 - 5p, end)
let s16 = end
meas tran q1 find v(q) at=$&s1
meas tran q2 find v(q) at=$&s2
meas tran q3 find v(q) at=$&s3
meas tran q4 find v(q) at=$&s4
meas tran q5 find v(q) at=$&s5
meas tran q6 find v(q) at=$&s6
meas tran q7 find v(q) at=$&s7
meas tran q8 find v(q) at=$&s8
meas tran q9 find v(q) at=$&s9
meas tran q10 find v(q) at=$&s10
meas tran q11 find v(q) at=$&s11
meas tran q12 find v(q) at=$&s12
meas tran q13 find v(q) at=$&s13
meas tran q14 find v(q) at=$&s14
meas tran q15 find v(q) at=$&s15
meas tran q16 find v(q) at=$&s16
echo figure q1 = $&q1
echo figure q2 = $&q2
echo figure q3 = $&q3
echo figure q4 = $&q4
echo figure q5 = $&q5
echo figure q6 = $&q6
echo figure q7 = $&q7
echo figure q8 = $&q8
echo figure q9 = $&q9
echo figure q10 = $&q10
echo figure q11 = $&q11
echo figure q12 = $&q12
echo figure q13 = $&q13
echo figure q14 = $&q14
echo figure q15 = $&q15
echo figure q16 = $&q16
echo figure done = 1
.endc
.end
