tspc_div2_x1 with a slow CLK edge, a second simulation beside the Liberty's max_transition

* Plain deck for tests/crosscheck.test, which copies it into a scratch folder beside
* the kit's .spiceinit, the extracted netlist as netlist.spice, and slew.spice, which
* sets the corner and the CLK 20 to 80 % time (slew) to the Liberty's max_transition.
* One sg13g2_inv_1 loads Q, and Q is printed 10 ps before each rising CLK edge.
.include slew.spice
.include netlist.spice
.include sg13g2_stdcell.spice

.param ramp = {slew / 0.6}
Vdd VDD 0 {supply}
Vss VSS 0 0
Vclk CLK 0 pulse(0 {supply} 0.5n {ramp} {ramp} {2n - ramp} 4n)
X1 CLK Q VDD VSS tspc_div2_x1
Xload qb Q VDD VSS sg13g2_inv_1
.ic v(x1.qn) = {supply}

.control
tran 1p 41n 0 0.9731p
foreach edge 2 3 4 5 6 7 8 9 10
  let at = 0.49n + $edge * 4n
  meas tran level find v(q) at=$&at
  echo "q$edge = $&level"
end
.endc
.end
