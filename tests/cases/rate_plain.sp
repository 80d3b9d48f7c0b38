tspc_div2_x1 at a set input rate, a second simulation beside lintel's fmax search

* Plain deck for tests/crosscheck.test, which copies it into a scratch folder beside
* the kit's .spiceinit, the extracted netlists of the cell, sg13g2_buf_4 and
* sg13g2_inv_1, and rate.spice, which sets the corner, supply and input period.
* A 20 ps input ramp drives the buffer, the buffer drives CLK and one inverter loads Q.
* The run lasts 4 settling periods and 40 more, and Q is written to q.txt, from which
* the test takes Q's period and extremes.
.include rate.spice
.include netlist.spice
.include buf.spice
.include inv.spice

Vdd VDD 0 {supply}
Vss VSS 0 0
Vin in 0 pulse(0 {supply} 0.3n 20p 20p {period / 2 - 20p} {period})
Xbuf CLK in VDD VSS sg13g2_buf_4
X1 CLK Q VDD VSS tspc_div2_x1
Xload qb Q VDD VSS sg13g2_inv_1

.control
let stop = 0.3n + 44 * period
tran 0.5p $&stop 0 0.5p
wrdata q.txt v(q)
.endc
.end
