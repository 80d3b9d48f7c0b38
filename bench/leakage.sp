lintel leakage bench: supply power with CLK stopped at one level, in one state of Q

* Run inside a run folder that lintel::write_run fills, whose cell.spice sets the state
* by .nodeset and whose params.spice sets clock to 0 or 1. A dynamic cell's floating
* nodes settle in the operating point as they would with the clock stopped for good,
* so that is the leakage that Liberty gets.
.include corner.spice
.include params.spice
.include cell.spice

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 dc {clock * vdd}

.control
set num_threads=1
op
let power = -v(vdd) * i(vdd)
let level = v(q)
echo figure leak = $&power
echo figure q = $&level
echo figure done = 1
.endc
.end
