lintel rate bench for tspc_div23_x1
* mc is the level of MC (0 or 1): the cell divides by 2 with MC low and by 3 with MC high.
.param level = {mc}
.param ratio = {2 + level}
Vmc MC 0 {level * vdd}
Xdut CLK MC Q VDD VSS tspc_div23_x1
.include $ROOT/bench/rate.inc
.end
