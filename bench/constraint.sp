lintel constraint bench: setup or hold of MC against a rising CLK edge of a 2/3 cell

* Run inside a run folder that lintel::write_run fills. From the power-up state 00 the
* first rising CLK edge gives state 10, so the second edge loads B from MC (B takes A
* AND MC). MC ramps from mc_from to mc_to (0 or 1) with its 50 % point offset from the
* 50 % point of the second edge (negative is before it). B's n-latch output BN (the
* complement of B) is read over that edge's high phase: its level at the end, and
* bn_delay, from the edge's 50 % point to BN's falling 50 % point, and bn_fall, its 20
* to 80 % time, both 0 where BN does not fall. B also shows on Q one edge later: state 01
* keeps Q low after the third edge and state 00 sets it, so q3 is low when B took 1. q1
* and q2 must read high and low, or the run is not judged.
.include corner.spice
.include params.spice
.include cell.spice

.param ramp = {slew / 0.6}
.param mcramp = {mcslew / 0.6}
.param half = {max(1n, ramp + mcramp + 0.6n)}
.param period = {2 * half}
.param t1 = 0.2n
.param edge2 = {t1 + period + ramp / 2}
.param mcstart = {edge2 + offset - mcramp / 2}
.csparam supply = {vdd}
.csparam ramp = {ramp}
.csparam mcramp = {mcramp}
.csparam half = {half}
.csparam period = {period}
.csparam t1 = {t1}
.csparam mcstart = {mcstart}
.csparam bnedge = {bnedge}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 pulse(0 {vdd} {t1} {ramp} {ramp} {half - ramp} {period})
Vmc MC 0 pwl(0 {mc_from * vdd} {mcstart} {mc_from * vdd} {mcstart + mcramp} {mc_to * vdd})
Xload qb Q VDD VSS sg13g2_inv_1

.control
set num_threads=1
let stop = t1 + 3 * period
* The step limit is a fifth of the fastest of the two ramps and bnedge, the fastest BN
* fall that the bench resolves (spec/char.tcl), kept off round numbers: with steps of
* exactly 1 ps, ngspice 45 can land 1e-24 s short of a source breakpoint and stop with
* "timestep too small". A fifth of the ramps alone, 126 ps at 384 ps slews, read the
* BN delay 20 % short and passed a late MC that leaves B at 0.
let step = 0.19731 * min(min(ramp, mcramp), bnedge)
tran $&step $&stop 0 $&step

* Q a quarter period before the next rising edge
let s1 = t1 + period - half / 2
let s2 = t1 + 2 * period - half / 2
let s3 = t1 + 3 * period - half / 2
meas tran q1 find v(q) at=$&s1
meas tran q2 find v(q) at=$&s2
meas tran q3 find v(q) at=$&s3

* BN over the second edge's high phase
let e2 = t1 + period
let sb = e2 + half - 20p
meas tran bn find v(xdut.bn) at=$&sb
meas tran bn_min min v(xdut.bn) from=$&e2 to=$&sb
let mid = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply
let bn_delay = 0
let bn_fall = 0
if bn_min < mid
  meas tran bn_cross when v(xdut.bn)=$&mid fall=1 td=$&e2
  let bn_delay = bn_cross - e2 - ramp / 2
end
if bn_min < low
  meas tran bn_high when v(xdut.bn)=$&high fall=1 td=$&e2
  meas tran bn_low when v(xdut.bn)=$&low fall=1 td=$&e2
  let bn_fall = bn_low - bn_high
end

* MC pin charge over its ramp and the 200 ps after it
let mc_end = mcstart + mcramp + 200p
meas tran charge_mc integ i(vmc) from=$&mcstart to=$&mc_end
let cap_mc = abs(charge_mc) / supply

echo figure q1 = $&q1
echo figure q2 = $&q2
echo figure q3 = $&q3
echo figure bn = $&bn
echo figure bn_delay = $&bn_delay
echo figure bn_fall = $&bn_fall
echo figure cap_mc = $&cap_mc
echo figure done = 1
.endc
.end
