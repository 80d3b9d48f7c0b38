division judge on an ideal divide-by-2 whose output net is not named q, for tests/fmax.test
.param ratio = 2
.param clk_mid = {vdd / 2}
.param q_top_volts = {vdd}
.param q_bottom_volts = 0
.param q_rise_delay = 50p
.param q_fall_delay = 50p
.param rate = {rate_ghz}
.param period = {1n / rate}
.param t1 = 0.1n
.csparam supply = {vdd}
.csparam period = {period}
.csparam t1 = {t1}
.csparam ratio = {ratio}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 pulse(0 {vdd} {t1} 20p 20p {period / 2 - 20p} {period})
Xdut CLK out VDD VSS fake_div2
.include $ROOT/tests/cases/fake_dividers.spice

.control
set num_threads=1
let settle = 4
let stop = t1 + (settle + 8 * ratio + 0.5) * period
tran 1p $&stop
.include $ROOT/bench/divides.inc
echo "done = 1"
.endc
.end
