hold bench on an ideal divide-by-2 whose Q floats while CLK is low, for tests/hold.test
.param ratio = 2
.param clk_mid = {vdd / 2}
.param q_top_volts = {vdd}
.param q_bottom_volts = 0
.param q_rise_delay = 50p
.param q_fall_delay = 50p
.param store = 100p
.param leak_up = {up_ohms}
.param leak_down = {down_ohms}
Xdut CLK Q VDD VSS fake_float_low_div2
.include $ROOT/tests/cases/fake_dividers.spice
.include $ROOT/bench/hold.inc
.end
