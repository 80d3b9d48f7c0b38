lintel slew bench: does the cell divide with a slow CLK edge?

* Run inside a run folder that lintel::write_run fills. An ideal straight CLK ramp whose
* 20 to 80 % time is slew drives CLK directly, and one sg13g2_inv_1 loads Q. After 4
* settling input cycles, Q is printed just before each of the next 17 rising CLK edges,
* which covers 8 output periods of a divide-by-2.
.include corner.spice
.include params.spice
.include cell.spice

.param ramp = {slew / 0.6}
.param t1 = 0.2n
.csparam t1 = {t1}
.csparam period = {2 * half}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 pulse(0 {vdd} {t1} {ramp} {ramp} {half - ramp} {2 * half})
Xload qb Q VDD VSS sg13g2_inv_1
.include sg13g2_stdcell.spice

.control
set num_threads=1
let tend = t1 + 20 * period + 10p
* The step limit is kept off round numbers: with steps of exactly 1 ps, ngspice 45
* can land 1e-24 s short of a source breakpoint and stop with "timestep too small".
tran 1p $&tend 0 0.9731p
foreach edge 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let at = t1 + $edge * period - 5p
  meas tran level find v(q) at=$&at
  echo figure q$edge = $&level
end
echo figure done = 1
.endc
.end
