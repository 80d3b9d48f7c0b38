rate bench on an ideal divide-by-2, for tests/fmax.test
.param ratio = 2
.param clk_mid = {vdd / 2}
.param top = {q_top}
.param q_top_volts = {top * vdd}
.param bottom = {q_bottom}
.param q_bottom_volts = {bottom * vdd}
.param rise = {q_rise_ps}
.param fall = {q_fall_ps}
.param q_rise_delay = {rise * 1p}
.param q_fall_delay = {fall * 1p}
Xdut CLK Q VDD VSS fake_div2
.include $ROOT/tests/cases/fake_dividers.spice
.include $ROOT/bench/rate.inc
.end
