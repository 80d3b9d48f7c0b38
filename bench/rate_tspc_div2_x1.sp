lintel rate bench for tspc_div2_x1
.param ratio = 2
Xdut CLK Q VDD VSS tspc_div2_x1
.include $ROOT/bench/rate.inc
.end
