One short low CLK pulse among normal phases, a second simulation beside the Liberty's minimum low pulse

* Plain deck for tests/crosscheck.test, which copies it into a scratch folder beside
* the kit's .spiceinit, the extracted netlist as netlist.spice and pulse.spice, which
* sets the corner, supply, the cell's instance X1 with its power-up .ic, and slew and
* width. CLK rises six times; the low phase before the third rise lasts width (50 % to
* 50 %), every other phase half. A pulse narrower than the ramp is a triangle with the
* same slopes. Q's least and greatest values over the low phase after each rise but
* the second are printed, so a Q that sags before the next rise shows, and so does a
* miscount.
.include pulse.spice
.include netlist.spice
.include sg13g2_stdcell.spice

.param ramp = {slew / 0.6}
.param half = {max(1n, ramp + 0.6n)}
.param climb = {min(ramp, (ramp + width) / 2)}
.param dip = {supply - supply * climb / ramp}
.param bottom = {max(width, climb + 0.1p)}
.param r1 = 0.2n
.param r2 = {r1 + 2 * half}
.param pulse = {r2 + half}
.param r3 = {pulse + width}
.param r4 = {r3 + 2 * half}
.param r5 = {r4 + 2 * half}
.param r6 = {r5 + 2 * half}
.param stop = {r6 + 2 * half}
.csparam half = {half}
.csparam r1 = {r1}
.csparam r3 = {r3}
.csparam r4 = {r4}
.csparam r5 = {r5}
.csparam r6 = {r6}
.csparam stop = {stop}

Vdd VDD 0 {supply}
Vss VSS 0 0
Vclk CLK 0 pwl(0 0 {r1} 0 {r1 + ramp} {supply} {r1 + half} {supply} {r1 + half + ramp} 0
+ {r2} 0 {r2 + ramp} {supply}
+ {pulse} {supply} {pulse + climb} {dip} {pulse + bottom} {dip} {pulse + bottom + climb} {supply}
+ {r3 + half} {supply} {r3 + half + ramp} 0 {r4} 0 {r4 + ramp} {supply}
+ {r4 + half} {supply} {r4 + half + ramp} 0 {r5} 0 {r5 + ramp} {supply}
+ {r5 + half} {supply} {r5 + half + ramp} 0 {r6} 0 {r6 + ramp} {supply}
+ {r6 + half} {supply} {r6 + half + ramp} 0 {stop + 1n} 0)
Xload qb Q VDD VSS sg13g2_inv_1

.control
set num_threads=1
tran 1.9731p $&stop 0 1.9731p
let from1 = r1 + half
let to1 = r1 + 2 * half
let from3 = r3 + half
let from4 = r4 + half
let from5 = r5 + half
let from6 = r6 + half
meas tran qmin1 min v(q) from=$&from1 to=$&to1
meas tran qmax1 max v(q) from=$&from1 to=$&to1
meas tran qmin3 min v(q) from=$&from3 to=$&r4
meas tran qmax3 max v(q) from=$&from3 to=$&r4
meas tran qmin4 min v(q) from=$&from4 to=$&r5
meas tran qmax4 max v(q) from=$&from4 to=$&r5
meas tran qmin5 min v(q) from=$&from5 to=$&r6
meas tran qmax5 max v(q) from=$&from5 to=$&r6
meas tran qmin6 min v(q) from=$&from6 to=$&stop
meas tran qmax6 max v(q) from=$&from6 to=$&stop
echo "qmin1 = $&qmin1"
echo "qmax1 = $&qmax1"
echo "qmin3 = $&qmin3"
echo "qmax3 = $&qmax3"
echo "qmin4 = $&qmin4"
echo "qmax4 = $&qmax4"
echo "qmin5 = $&qmin5"
echo "qmax5 = $&qmax5"
echo "qmin6 = $&qmin6"
echo "qmax6 = $&qmax6"
.endc
.end
