hold bench on an ideal divide-by-4, for tests/hold.test
.param ratio = 2
.param clk_mid = {vdd / 2}
.param q_top_volts = {vdd}
.param q_bottom_volts = 0
.param delay = {delay_ps}
.param q_rise_delay = {delay * 1p}
.param q_fall_delay = {delay * 1p}
Xdut CLK Q VDD VSS fake_div4
.include $ROOT/tests/cases/fake_dividers.spice
.include $ROOT/bench/hold.inc
.end
