lintel hold bench for c2mos_div2_x1
.param ratio = 2
Xdut CLK Q VDD VSS c2mos_div2_x1
.include $ROOT/bench/hold.inc
.end
