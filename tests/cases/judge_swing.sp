division judge on an ideal divide-by-2 with an ideal CLK of set levels, for tests/fmax.test
* CLK swings from clk_bottom to clk_top (shares of VDD) with 20 ps ramps, so the
* judge's driver-swing limit can be tried on either side.
.param ratio = 2
.param clk_mid = {vdd / 2}
.param q_top_volts = {vdd}
.param q_rise_delay = 5p
.param q_fall_delay = 5p
.param bottom = {clk_bottom}
.param top = {clk_top}
.param rate = {rate_ghz}
.param period = {1n / rate}
.param t1 = 0.1n
.csparam supply = {vdd}
.csparam period = {period}
.csparam t1 = {t1}
.csparam ratio = {ratio}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 pulse({bottom * vdd} {top * vdd} {t1} 20p 20p {period / 2 - 20p} {period})
Xdut CLK Q VDD VSS fake_div2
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
