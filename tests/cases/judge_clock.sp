division judge on an ideal divide-by-2 with an ideal CLK of set levels, for tests/fmax.test
* CLK swings from clk_bottom to clk_top (shares of VDD) with 20 ps ramps, so the
* judge's driver-swing limit can be tried on either side. Q follows the CLK crossing
* of VDD/2 by q_rise_ps or q_fall_ps, and the deck prints how long before the next CLK
* ramp its edges cross VDD/2.
.param ratio = 2
.param clk_mid = {vdd / 2}
.param q_top_volts = {vdd}
.param q_bottom_volts = 0
.param rise = {q_rise_ps}
.param fall = {q_fall_ps}
.param q_rise_delay = {rise * 1p}
.param q_fall_delay = {fall * 1p}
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

* time from the fifth rise and fall of Q to the next start of a CLK ramp
let half = supply / 2
meas tran q_rise_at when v(q)=$&half rise=5
meas tran q_fall_at when v(q)=$&half fall=5
let q_rise_lead_ps = 1e12 * (t1 + period * ceil((q_rise_at - t1) / period) - q_rise_at)
let q_fall_lead_ps = 1e12 * (t1 + period * ceil((q_fall_at - t1) / period) - q_fall_at)
echo "q_rise_lead_ps = $&q_rise_lead_ps"
echo "q_fall_lead_ps = $&q_fall_lead_ps"
echo "done = 1"
.endc
.end
