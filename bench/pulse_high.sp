lintel pulse bench: short high CLK phases among normal ones

* Run inside a run folder that lintel::write_run fills. From the power-up state 0 the
* cell takes edges rising CLK edges (3 to 16). The high phases after edges pulse to
* pulse + count - 1 (pulse 2 to 4, before the last edge) last width (50 % to 50 %) and
* every other phase half: count 1 is one short pulse, and a longer count a periodic
* clock from the short phase on. The first short phase starts with the edge that
* leaves the state after pulse - 1 edges. qN is Q after edge N, read 5 ps before the
* next rising ramp, or before the end of the low phase after the last edge, where the
* run stops; the reads past the last edge repeat that one. Each level is read after
* the following low phase. A phase narrower than the ramp is a triangle with the same
* slopes, so its 50 % points are still width apart.
.include corner.spice
.include params.spice
.include cell.spice

.param ramp = {slew / 0.6}
.func high(i) {i >= pulse && i < pulse + count ? width : half}
.func climb(w) {min(ramp, (ramp + w) / 2)}
.func peak(w) {vdd * climb(w) / ramp}
.func top(w) {max(w, climb(w) + 0.1p)}

* r is where each rising ramp starts. The run stops where the rising ramp after the
* last edge would start; every short phase comes before it.
.param r1 = 0.2n
.param r2 = {r1 + high(1) + half}
.param r3 = {r2 + high(2) + half}
.param r4 = {r3 + high(3) + half}
.param r5 = {r4 + high(4) + half}
.param r6 = {r5 + high(5) + half}
.param r7 = {r6 + high(6) + half}
.param r8 = {r7 + high(7) + half}
.param r9 = {r8 + high(8) + half}
.param r10 = {r9 + high(9) + half}
.param r11 = {r10 + high(10) + half}
.param r12 = {r11 + high(11) + half}
.param r13 = {r12 + high(12) + half}
.param r14 = {r13 + high(13) + half}
.param r15 = {r14 + high(14) + half}
.param r16 = {r15 + high(15) + half}
.param r17 = {r16 + high(16) + half}
.param stop = {r1 + 2 * edges * half - count * (half - width)}
.csparam r2 = {r2}
.csparam r3 = {r3}
.csparam r4 = {r4}
.csparam r5 = {r5}
.csparam r6 = {r6}
.csparam r7 = {r7}
.csparam r8 = {r8}
.csparam r9 = {r9}
.csparam r10 = {r10}
.csparam r11 = {r11}
.csparam r12 = {r12}
.csparam r13 = {r13}
.csparam r14 = {r14}
.csparam r15 = {r15}
.csparam r16 = {r16}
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
+ {r5} 0 {r5 + climb(high(5))} {peak(high(5))} {r5 + top(high(5))} {peak(high(5))} {r5 + top(high(5)) + climb(high(5))} 0
+ {r6} 0 {r6 + climb(high(6))} {peak(high(6))} {r6 + top(high(6))} {peak(high(6))} {r6 + top(high(6)) + climb(high(6))} 0
+ {r7} 0 {r7 + climb(high(7))} {peak(high(7))} {r7 + top(high(7))} {peak(high(7))} {r7 + top(high(7)) + climb(high(7))} 0
+ {r8} 0 {r8 + climb(high(8))} {peak(high(8))} {r8 + top(high(8))} {peak(high(8))} {r8 + top(high(8)) + climb(high(8))} 0
+ {r9} 0 {r9 + climb(high(9))} {peak(high(9))} {r9 + top(high(9))} {peak(high(9))} {r9 + top(high(9)) + climb(high(9))} 0
+ {r10} 0 {r10 + climb(high(10))} {peak(high(10))} {r10 + top(high(10))} {peak(high(10))} {r10 + top(high(10)) + climb(high(10))} 0
+ {r11} 0 {r11 + climb(high(11))} {peak(high(11))} {r11 + top(high(11))} {peak(high(11))} {r11 + top(high(11)) + climb(high(11))} 0
+ {r12} 0 {r12 + climb(high(12))} {peak(high(12))} {r12 + top(high(12))} {peak(high(12))} {r12 + top(high(12)) + climb(high(12))} 0
+ {r13} 0 {r13 + climb(high(13))} {peak(high(13))} {r13 + top(high(13))} {peak(high(13))} {r13 + top(high(13)) + climb(high(13))} 0
+ {r14} 0 {r14 + climb(high(14))} {peak(high(14))} {r14 + top(high(14))} {peak(high(14))} {r14 + top(high(14)) + climb(high(14))} 0
+ {r15} 0 {r15 + climb(high(15))} {peak(high(15))} {r15 + top(high(15))} {peak(high(15))} {r15 + top(high(15)) + climb(high(15))} 0
+ {r16} 0 {r16 + climb(high(16))} {peak(high(16))} {r16 + top(high(16))} {peak(high(16))} {r16 + top(high(16)) + climb(high(16))} 0
+ {r17} 0)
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
let s5 = min(r6 - 5p, end)
let s6 = min(r7 - 5p, end)
let s7 = min(r8 - 5p, end)
let s8 = min(r9 - 5p, end)
let s9 = min(r10 - 5p, end)
let s10 = min(r11 - 5p, end)
let s11 = min(r12 - 5p, end)
let s12 = min(r13 - 5p, end)
let s13 = min(r14 - 5p, end)
let s14 = min(r15 - 5p, end)
let s15 = min(r16 - 5p, end)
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
