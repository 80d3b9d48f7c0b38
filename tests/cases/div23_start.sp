tspc_div23_x1 start-up from a set state at 1 GHz
* Made for tests/div23.test.
.param period = 1n
.param ramp = 20p
* The first edge is kept off round times, as in bench/rate.inc, and late enough for
* a sample before it.
.param t1 = 0.4237n
.param mc_level = {mc}
* start levels of AN and BN as shares of VDD, both 1 in state 00 (AB)
.param an_level = {an}
.param bn_level = {bn}
.csparam supply = {vdd}
.csparam period = {period}
.csparam ramp = {ramp}
.csparam t1 = {t1}

.option method=gear

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin in 0 pulse(0 {vdd} {t1} {ramp} {ramp} {period / 2 - ramp} {period})
Vmc MC 0 {mc_level * vdd}
Xdriver CLK in VDD VSS sg13g2_buf_4
Xdut CLK MC Q VDD VSS tspc_div23_x1
Xload qb Q VDD VSS sg13g2_inv_1
.ic v(xdut.an) = {an_level * vdd} v(xdut.bn) = {bn_level * vdd}

.control
set num_threads=1
let stop = t1 + 9 * period
* a fifth of the input ramp, off round numbers as in bench/rate.inc
let step = 0.19731 * ramp
tran $&step $&stop 0 $&step

* Q a quarter period before the middle of each rising input ramp
let edge = 1
while edge <= 9
  let at = t1 + ramp / 2 + (edge - 1) * period - period / 4
  meas tran q_level find v(q) at=$&at
  echo "q_sample_$&edge = $&q_level"
  let edge = edge + 1
end
echo "supply = $&supply"
echo "done = 1"
.endc
.end
