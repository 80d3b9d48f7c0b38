lintel pulse bench: short high CLK pulses between normal edges, from either state

* Run inside a run folder that lintel::write_run fills. From the power-up state Q = 0,
* a normal CLK edge sets Q = 1 and the first short pulse (width, 50 % to 50 %) must
* clear it. Two normal edges follow, and the second short pulse must then set Q from 0,
* so the pulse is judged in both states. Q is printed before each edge after the first
* and at the end. A pulse narrower than the ramp is a triangle with the same slopes, so
* its 50 % points are still width apart.
.include corner.spice
.include params.spice
.include cell.spice

.param ramp = {slew / 0.6}
.param climb = {min(ramp, (ramp + width) / 2)}
.param peak = {vdd * climb / ramp}
.param top = {max(width, climb + 0.1p)}
.param t1 = 0.2n
.param t2 = {t1 + 2 * half}
.param t3 = {t2 + width + half}
.param t4 = {t3 + 2 * half}
.param t5 = {t4 + 2 * half}
.param t6 = {t5 + width + half}
.param stop = {t6 + half}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam t5 = {t5}
.csparam t6 = {t6}
.csparam stop = {stop}
.csparam ramp = {ramp}
.csparam width = {width}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 pwl(0 0 {t1} 0 {t1 + ramp} {vdd} {t1 + half} {vdd} {t1 + half + ramp} 0
+ {t2} 0 {t2 + climb} {peak} {t2 + top} {peak} {t2 + top + climb} 0
+ {t3} 0 {t3 + ramp} {vdd} {t3 + half} {vdd} {t3 + half + ramp} 0
+ {t4} 0 {t4 + ramp} {vdd} {t4 + half} {vdd} {t4 + half + ramp} 0
+ {t5} 0 {t5 + climb} {peak} {t5 + top} {peak} {t5 + top + climb} 0
+ {t6} 0 {t6 + ramp} {vdd} {stop + 1n} {vdd})
Xload qb Q VDD VSS sg13g2_inv_1

.control
set num_threads=1
let tend = stop
* The step limit is a fifth of the faster of the CLK ramp and the short pulse, the
* fastest edges that this bench has to resolve (Q is read only as a level, before each
* edge), kept off round numbers: with steps of exactly 1 ps, ngspice 45 can land 1e-24 s
* short of a source breakpoint and stop with "timestep too small".
let step = 0.19731 * min(ramp, width)
tran $&step $&tend 0 $&step
let s1 = t2 - 5p
let s2 = t3 - 5p
let s3 = t4 - 5p
let s4 = t5 - 5p
let s5 = t6 - 5p
let s6 = stop - 5p
meas tran q1 find v(q) at=$&s1
meas tran q2 find v(q) at=$&s2
meas tran q3 find v(q) at=$&s3
meas tran q4 find v(q) at=$&s4
meas tran q5 find v(q) at=$&s5
meas tran q6 find v(q) at=$&s6
echo figure q1 = $&q1
echo figure q2 = $&q2
echo figure q3 = $&q3
echo figure q4 = $&q4
echo figure q5 = $&q5
echo figure q6 = $&q6
echo figure done = 1
.endc
.end
