division judge on a Q of set shape beside an ideal CLK, for tests/fmax.test
* CLK is an ideal 20 ps ramp at rate_ghz. Q is a repeating piecewise-linear wave with
* two pulses in each repeat: each Q period lasts q_period input periods, the second
* pulse comes q_skew input periods late, and each pulse rises from q_bottom to q_top
* (shares of VDD) in 10 ps, sags linearly to q_sag of VDD over its high half, and falls
* in 10 ps. The first Q rise is half an input period after the first CLK edge.
.param ratio = {divide_by}
.param rate = {rate_ghz}
.param period = {1n / rate}
.param t1 = 0.1n
.param ramp = 10p
.param periods = {q_period}
.param skew = {q_skew}
.param top_share = {q_top}
.param bottom_share = {q_bottom}
.param sag_share = {q_sag}
.param span = {periods * period}
.param late = {skew * period}
.param high = {span / 2}
.param top = {top_share * vdd}
.param bottom = {bottom_share * vdd}
.param sag = {sag_share * vdd}
.csparam supply = {vdd}
.csparam period = {period}
.csparam t1 = {t1}
.csparam ratio = {ratio}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 pulse(0 {vdd} {t1} 20p 20p {period / 2 - 20p} {period})
Vq Q 0 pwl(0 {bottom} {ramp} {top} {high} {sag} {high + ramp} {bottom}
+ {span + late} {bottom} {span + late + ramp} {top} {span + late + high} {sag}
+ {span + late + high + ramp} {bottom} {2 * span} {bottom}) r=0 td={t1 + period / 2}

.control
set num_threads=1
let settle = 4
let stop = t1 + (settle + 8 * ratio + 0.5) * period
tran 1p $&stop
.include $ROOT/bench/divides.inc
echo "done = 1"
.endc
.end
