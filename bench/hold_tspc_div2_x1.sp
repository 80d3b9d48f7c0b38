lintel hold bench for tspc_div2_x1
* A dynamic cell, so Q is expected to move: tests/hold.test runs it to show that the
* bench sees a cell that does not hold.
.param ratio = 2
Xdut CLK Q VDD VSS tspc_div2_x1
.include $ROOT/bench/hold.inc
.end
