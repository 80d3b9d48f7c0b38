A train of short low CLK phases among normal ones, a second simulation beside the Liberty's minimum low pulse

* Plain deck for tests/crosscheck.test, which copies it into a scratch folder beside
* the kit's .spiceinit, the extracted netlist as netlist.spice and pulse.spice, which
* sets the corner, supply, the cell's instance X1 with its power-up .ic, and slew,
* width, first and count. CLK rises 16 times; the low phases before rises first to
* first + count - 1 last width (50 % to 50 %), every other phase half, so from the
* short phase before rise first on the clock is periodic. A phase narrower than the
* ramp is a triangle with the same slopes. Q and CLK are written to waves.txt, from
* which the test takes the CLK rises after which Q rose.
.include pulse.spice
.include netlist.spice
.include sg13g2_stdcell.spice

.param ramp = {slew / 0.6}
.param half = {max(1n, ramp + 0.6n)}
.func low(i) {i >= first && i < first + count ? width : half}
.func climb(w) {min(ramp, (ramp + w) / 2)}
.func dip(w) {supply - supply * climb(w) / ramp}
.func bottom(w) {max(w, climb(w) + 0.1p)}

* r is where each high phase starts, and up where each rising ramp does
.param r1 = 0.2n
.param r2 = {r1 + half + low(2)}
.param r3 = {r2 + half + low(3)}
.param r4 = {r3 + half + low(4)}
.param r5 = {r4 + half + low(5)}
.param r6 = {r5 + half + low(6)}
.param r7 = {r6 + half + low(7)}
.param r8 = {r7 + half + low(8)}
.param r9 = {r8 + half + low(9)}
.param r10 = {r9 + half + low(10)}
.param r11 = {r10 + half + low(11)}
.param r12 = {r11 + half + low(12)}
.param r13 = {r12 + half + low(13)}
.param r14 = {r13 + half + low(14)}
.param r15 = {r14 + half + low(15)}
.param r16 = {r15 + half + low(16)}
.param up2 = {r1 + half + bottom(low(2))}
.param up3 = {r2 + half + bottom(low(3))}
.param up4 = {r3 + half + bottom(low(4))}
.param up5 = {r4 + half + bottom(low(5))}
.param up6 = {r5 + half + bottom(low(6))}
.param up7 = {r6 + half + bottom(low(7))}
.param up8 = {r7 + half + bottom(low(8))}
.param up9 = {r8 + half + bottom(low(9))}
.param up10 = {r9 + half + bottom(low(10))}
.param up11 = {r10 + half + bottom(low(11))}
.param up12 = {r11 + half + bottom(low(12))}
.param up13 = {r12 + half + bottom(low(13))}
.param up14 = {r13 + half + bottom(low(14))}
.param up15 = {r14 + half + bottom(low(15))}
.param up16 = {r15 + half + bottom(low(16))}
.param stop = {r16 + 2 * half}
.csparam stop = {stop}

Vdd VDD 0 {supply}
Vss VSS 0 0
Vclk CLK 0 pwl(0 0 {r1} 0 {r1 + ramp} {supply}
+ {r1 + half} {supply} {r1 + half + climb(low(2))} {dip(low(2))} {up2} {dip(low(2))} {up2 + climb(low(2))} {supply}
+ {r2 + half} {supply} {r2 + half + climb(low(3))} {dip(low(3))} {up3} {dip(low(3))} {up3 + climb(low(3))} {supply}
+ {r3 + half} {supply} {r3 + half + climb(low(4))} {dip(low(4))} {up4} {dip(low(4))} {up4 + climb(low(4))} {supply}
+ {r4 + half} {supply} {r4 + half + climb(low(5))} {dip(low(5))} {up5} {dip(low(5))} {up5 + climb(low(5))} {supply}
+ {r5 + half} {supply} {r5 + half + climb(low(6))} {dip(low(6))} {up6} {dip(low(6))} {up6 + climb(low(6))} {supply}
+ {r6 + half} {supply} {r6 + half + climb(low(7))} {dip(low(7))} {up7} {dip(low(7))} {up7 + climb(low(7))} {supply}
+ {r7 + half} {supply} {r7 + half + climb(low(8))} {dip(low(8))} {up8} {dip(low(8))} {up8 + climb(low(8))} {supply}
+ {r8 + half} {supply} {r8 + half + climb(low(9))} {dip(low(9))} {up9} {dip(low(9))} {up9 + climb(low(9))} {supply}
+ {r9 + half} {supply} {r9 + half + climb(low(10))} {dip(low(10))} {up10} {dip(low(10))} {up10 + climb(low(10))} {supply}
+ {r10 + half} {supply} {r10 + half + climb(low(11))} {dip(low(11))} {up11} {dip(low(11))} {up11 + climb(low(11))} {supply}
+ {r11 + half} {supply} {r11 + half + climb(low(12))} {dip(low(12))} {up12} {dip(low(12))} {up12 + climb(low(12))} {supply}
+ {r12 + half} {supply} {r12 + half + climb(low(13))} {dip(low(13))} {up13} {dip(low(13))} {up13 + climb(low(13))} {supply}
+ {r13 + half} {supply} {r13 + half + climb(low(14))} {dip(low(14))} {up14} {dip(low(14))} {up14 + climb(low(14))} {supply}
+ {r14 + half} {supply} {r14 + half + climb(low(15))} {dip(low(15))} {up15} {dip(low(15))} {up15 + climb(low(15))} {supply}
+ {r15 + half} {supply} {r15 + half + climb(low(16))} {dip(low(16))} {up16} {dip(low(16))} {up16 + climb(low(16))} {supply}
+ {r16 + half} {supply} {r16 + half + ramp} 0 {stop + 1n} 0)
Xload qb Q VDD VSS sg13g2_inv_1

.control
set num_threads=1
tran 0.97p $&stop 0 0.97p
wrdata waves.txt v(clk) v(q)
.endc
.end
