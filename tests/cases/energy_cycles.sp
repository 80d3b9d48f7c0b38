tspc_div2_x1 supply energy over two whole CLK cycles, a second simulation beside the Liberty

* Plain deck for tests/crosscheck.test, which copies it into a scratch folder beside
* the kit's .spiceinit and the extracted netlist as netlist.spice. CLK runs at 250 MHz
* with 20 ps (20 to 80 %) edges into 5 fF. The window runs from the second rising edge
* to the fourth, so Q falls once and rises once and CLK falls twice.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include netlist.spice

Vdd VDD 0 1.2
Vss VSS 0 0
Vclk CLK 0 pulse(0 1.2 0.5n 33.333p 33.333p 1.96667n 4n)
X1 CLK Q VDD VSS tspc_div2_x1
Cq Q 0 5f
.ic v(x1.qn) = 1.2

.control
tran 1p 17n 0 0.9731p
meas tran charge integ i(vdd) from=4.495n to=12.495n
let energy = -1.2 * charge
echo "two_cycles_j = $&energy"
.endc
.end
