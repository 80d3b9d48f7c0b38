tspc_div23_x1 with MC stepped while it runs at 1 GHz
* Made for tests/div23.test.
.param period = 1n
.param ramp = 20p
.param t1 = 0.4237n
.param mc_first = {mc_before}
.param mc_second = {1 - mc_first}
* MC steps 0.7 input periods after rising edge 13, in the low phase of CLK and away
* from both CLK edges, after 6 output periods at ratio 2 or 4 at ratio 3.
.param step_at = {t1 + 12.7 * period}
.csparam supply = {vdd}
.csparam period = {period}
.csparam ramp = {ramp}
.csparam step_at = {step_at}
.csparam ratio_after = {2 + mc_second}

.option method=gear

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin in 0 pulse(0 {vdd} {t1} {ramp} {ramp} {period / 2 - ramp} {period})
Vmc MC 0 pwl(0 {mc_first * vdd} {step_at} {mc_first * vdd} {step_at + ramp} {mc_second * vdd})
Xdriver CLK in VDD VSS sg13g2_buf_4
Xdut CLK MC Q VDD VSS tspc_div23_x1
Xload qb Q VDD VSS sg13g2_inv_1
* power-up state 00 (AB)
.ic v(xdut.an) = {vdd} v(xdut.bn) = {vdd}

.control
set num_threads=1
* two output periods to settle after the step and 5 more to judge
let stop = step_at + (7 * ratio_after + 0.5) * period
* a fifth of the input ramp, off round numbers as in bench/rate.inc
let step = 0.19731 * ramp
tran $&step $&stop 0 $&step

* every rise of Q through VDD/2, in order
let mid = supply / 2
.include $ROOT/bench/crossings.inc
let rises = nint(mean(q_up) * length(q_up))
let far = stop + period
let previous = -far
let count = 0
while count < rises
  let pick = q_up * (q_cross gt previous)
  let previous = vecmin(q_cross * pick + far * (1 - pick))
  let count = count + 1
  echo "q_rise_$&count = $&previous"
end
echo "q_rises = $&rises"
echo "mc_step = $&step_at"
echo "period = $&period"
echo "stop = $&stop"
echo "done = 1"
.endc
.end
