hold judge on an ideal divide-by-2 whose clock never stops, for tests/hold.test
.param ratio = 2
.param clk_mid = {vdd / 2}
.param q_top_volts = {vdd}
.param q_bottom_volts = 0
.param delay = {delay_ps}
.param q_rise_delay = {delay * 1p}
.param q_fall_delay = {delay * 1p}
.csparam supply = {vdd}
.csparam period = 2n
.csparam edges = 17
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin in 0 pulse(0 {vdd} 0.1237n 20p 20p 0.98n 2n)
Xdriver CLK in VDD VSS sg13g2_buf_4
Xload qb Q VDD VSS sg13g2_inv_1
Xdut CLK Q VDD VSS fake_div2
.include $ROOT/tests/cases/fake_dividers.spice
.control
set num_threads=1
tran 10p 40n 0 10p
.include $ROOT/bench/hold_judge.inc
echo "done = 1"
.endc
.end
