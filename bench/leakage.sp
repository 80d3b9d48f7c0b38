lintel leakage bench: supply power with CLK stopped low and high, in one state of Q

* Run inside a run folder that lintel::write_run fills, whose cell.spice sets the state
* by .nodeset. A dynamic cell's floating nodes settle in the operating point as they
* would with the clock stopped for good, so that is the leakage that Liberty gets.
.include corner.spice
.include params.spice
.include cell.spice

.csparam supply = {vdd}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 dc 0

.control
set num_threads=1
op
let power = -v(vdd) * i(vdd)
let level = v(q)
echo figure leak_clk0 = $&power
echo figure q_clk0 = $&level
alter vclk dc = $&supply
op
let power = -v(vdd) * i(vdd)
let level = v(q)
echo figure leak_clk1 = $&power
echo figure q_clk1 = $&level
echo figure done = 1
.endc
.end
