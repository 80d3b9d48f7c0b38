tspc_div2_x1 supply power with CLK stopped, a second simulation beside the Liberty

* Plain deck for tests/crosscheck.test, which copies it into a scratch folder beside
* the kit's .spiceinit and the extracted netlist as netlist.spice.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include netlist.spice

Vdd VDD 0 1.2
Vss VSS 0 0
Vclk CLK 0 0
X1 CLK Q VDD VSS tspc_div2_x1

.control
op
let power = -v(vdd) * i(vdd)
echo "clk_low_w = $&power"
alter vclk dc = 1.2
op
let power = -v(vdd) * i(vdd)
echo "clk_high_w = $&power"
.endc
.end
