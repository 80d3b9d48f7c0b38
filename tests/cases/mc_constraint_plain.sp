tspc_div23_x1 MC against the second rising CLK edge, a second simulation beside the Liberty

* Plain deck for tests/crosscheck.test, which copies it into a scratch folder beside
* the kit's .spiceinit, the extracted netlist as netlist.spice and mc.spice, which sets
* slew and mcslew (CLK and MC, 20 to 80 %), offset (MC's 50 % point after the edge's),
* mc_from and mc_to. The cell starts in state 00, so the first edge gives state 10 and the second
* loads B from MC. B is read on its own n-latch output BN at the end of that edge's high
* phase, where lintel's constraint bench reads Q one edge later.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include netlist.spice
.include mc.spice

.param supply = 1.2
.param ramp = {slew / 0.6}
.param mcramp = {mcslew / 0.6}
.param half = {ramp + mcramp + 1n}
.param first = 0.3n
.param edge = {first + 2 * half + ramp / 2}
.param mcstart = {edge + offset - mcramp / 2}
.param sample = {first + 3 * half - 50p}
.param stop = {first + 3 * half + 100p}
.csparam sample = {sample}
.csparam stop = {stop}

Vdd VDD 0 {supply}
Vss VSS 0 0
Vclk CLK 0 pwl(0 0 {first} 0 {first + ramp} {supply} {first + half} {supply} {first + half + ramp} 0
+ {first + 2 * half} 0 {first + 2 * half + ramp} {supply} {first + 3 * half} {supply} {first + 3 * half + ramp} 0)
Vmc MC 0 pwl(0 {mc_from * supply} {mcstart} {mc_from * supply} {mcstart + mcramp} {mc_to * supply})
X1 CLK MC Q VDD VSS tspc_div23_x1
.ic v(x1.an) = 1.2 v(x1.bn) = 1.2

.control
set num_threads=1
tran 2.9p $&stop
meas tran bn find v(x1.bn) at=$&sample
let stored = 0
if bn < 0.6
  let stored = 1
end
echo "stored = $&stored"
echo "bn = $&bn"
.endc
.end
