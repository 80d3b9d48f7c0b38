lintel slew bench for the kit's sg13g2_dfrbp_1, wired as a divider
* Q_N drives D and RESET_B is held high, so Q toggles on every rising CLK.
.param ratio = 2
Xdut Q qn CLK qn VDD VDD VSS sg13g2_dfrbp_1
.include $ROOT/bench/slew.inc
.end
