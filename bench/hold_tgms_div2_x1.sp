lintel hold bench for tgms_div2_x1
.param ratio = 2
Xdut CLK Q VDD VSS tgms_div2_x1
.include $ROOT/bench/hold.inc
.end
