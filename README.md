# lintel

lintel is a library of clock-divider cells for IHP SG13G2 and a Tcl package (`package require lintel`) that builds, signs off and compares them. Each cell is drawn by its own Magic Tcl script on the kit's standard-cell grid, so it abuts the kit's cells and can be placed in an OpenROAD block.

## Cells

| Cell | Topology | Ports | Size |
|---|---|---|---|
| tspc_div2_x1 | positive edge-triggered TSPC flip-flop with QN fed back to D ("Latches and Flip-Flops", section "Master-Slave TSPC Flip-flops", (a)) | CLK, Q, VDD, VSS | 12 sites, 5.76 x 3.78 um |
| c2mos_div2_x1 | positive edge-triggered C2MOS master-slave flip-flop with feedback for static operation and locally generated clock phases ("Latches and Flip-Flops", section "Master-Slave Latches", Case 2) | CLK, Q, VDD, VSS | 23 sites, 11.04 x 3.78 um |
| tgms_div2_x1 | positive edge-triggered transmission-gate master-slave flip-flop with static feedback and locally generated clock phases ("Latches and Flip-Flops", section "T-G Master-Slave Latch") | CLK, Q, VDD, VSS | 23 sites, 11.04 x 3.78 um |
| tspc_div23_x1 | dual-modulus 2/3 divider of two TSPC flip-flops with the next-state gates in their first stages ("Latches and Flip-Flops", section "TSPC - True Single Phase Clock Logic", including logic into the latch) | CLK, MC, Q, VDD, VSS | 24 sites, 11.52 x 3.78 um |

Q toggles on every rising CLK. In every cell Q is driven by an inverter of at least the kit's X1 size, so a load never reaches a storage node, and every device is `sg13_lv_nmos` or `sg13_lv_pmos` with L = 0.13 um. Each schematic (cells/CELL/) keeps the flip-flop core with D exposed (`tspc_dff`, `c2mos_dff`, `tgms_dff`), and the cell is its wrapper with QN tied to D. The pins CLK and Q are labelled on Metal1.

tspc_div2_x1 is dynamic: its nodes hold their state only while the clock runs. The two master-slave cells are static. Each makes CKB from CLK with one inverter and CK from CKB with a second, so the CLK pin sees one small inverter.

### tspc_div2_x1

| Stage | Devices (W in um) |
|---|---|
| clocked p-latch, D to X | MP1 0.84 (D), MP2 0.84 (CLK), MN1 0.5 (D) |
| precharged n-stage, X to Y | MP3 0.84 (CLK), MN2 0.72 (X), MN3 0.83 (CLK) |
| n-latch, Y to QN | MP4 1.12 (Y), MN4 0.74 (CLK), MN5 0.6 (Y) |
| output inverter, QN to Q | MP5 2 x 0.56, MN6 2 x 0.71 |

The stage-2 stack, MP4 and MN4 are wider than the first cut (every NMOS 0.5 um, every PMOS 0.84 um, inverter 2 x 0.5 and 2 x 0.84), because the Q-fall path (CLK, Y falls, QN rises, Q falls) has one stage more than the Q-rise path and put the duty cycle at 53.9 % at 2 GHz (tt), past the specification's 53 %. The resized cell keeps its 12 sites. MN3 was widened from 0.72 to 0.83 um when the cell was redrawn for pin access (see Results). Sizes that need taller diffusion than the 3.78 um row allows were tried only at netlist level.

The cell has no Metal2. X crosses the channel on the MN2 gate poly, from a contact on track B beside the MN1 drain to one on track D beside the MP2 drain. MN3's diffusion steps up to its 0.83 um and runs 0.23 um past the gate on both sides before MN2, which stays at 0.72 um. The CLK pin is a Metal1 bar 1.62 by 0.29 um (x 2.80 to 4.42 um) over the two CLK gate contacts, raised 0.07 um off track D to keep it away from Y, and Q adds a bar 0.84 by 0.29 um (x 0.20 to 1.04 um) to its vertical strip, so a Via1_XX pad fits anywhere along 1.33 and 0.55 um of x inside them.

### c2mos_div2_x1

The master is transparent while CLK is low and drives M from D through a clocked inverter. The slave is transparent while CLK is high and drives S, the core's QN, from MB. Each latch holds its node with a minimum-width clocked inverter in the other phase. The slave reads MB rather than M so that, while both local phases are low or both are high, each latch can only pull up or only pull down, and no data races through. The clocked transistors sit next to the output node of each stack. Swapping them to the supply side on the extracted netlist left fmax in the same 4 % step and moved the duty cycle further from 50 % (49.60 and 49.21 % against 50.09 and 49.58 % at tt and ss).

| Stage | Devices (W in um; gate) |
|---|---|
| clock inverters | MP1 1.08, MN1 0.77 (CLK, gives CKB); MP2 2 x 0.72, MN2 2 x 0.51 (CKB, gives CK) |
| master input, D to M | MP3 0.72, MN3 0.51 (D); MP4 0.72 (CK), MN4 0.51 (CKB) |
| master inverter, M to MB | MP5 2 x 0.42, MN5 2 x 0.30 |
| master feedback, MB to M | MP6 0.15, MN6 0.15 (MB); MP7 0.15 (CKB), MN7 0.15 (CK) |
| slave input, MB to QN | MP8 0.72, MN8 0.51 (MB); MP9 0.72 (CKB), MN9 0.51 (CK) |
| slave inverter, QN to SB | MP10 0.42, MN10 0.30 |
| slave feedback, SB to QN | MP11 0.15, MN11 0.15 (SB); MP12 0.15 (CK), MN12 0.15 (CKB) |
| output inverter, QN to Q | MP13 2 x 0.72, MN13 2 x 0.37 |

Every clocked transistor has a gate column of its own, either PMOS or NMOS, because its partner in the same clocked inverter takes the other phase. The cell has no Metal2. The M, MB and QN drains cross the channel on a gate column of their own net (the right gate of the M inverter, the master feedback MB gate and the QN inverter gate), which leaves the CK and CKB tracks unbroken from the second clock inverter to the slave. The two clock tracks now run side by side, which raised the CK to CKB coupling from 0.43 to 1.47 fF in the extracted netlist. The CLK pin is a Metal1 bar 0.96 by 0.32 um (x 0.26 to 1.22 um) and Q a bar 1.00 by 0.32 um (x 9.58 to 10.58 um) across its drain strip, so a Via1_XX pad fits anywhere along 0.67 and 0.71 um of x inside them.

### tgms_div2_x1

The master passes D to M through a transmission gate while CLK is low, and holds M with an inverter and a second transmission gate while CLK is high. The slave does the same on S in the other phase. Q is an inverter of S, and QN is a separate inverter of SB, so that QN, which feeds D, is a driven node and Q equals the sampled D. D stays unbuffered, as in the lecture's cell.

| Stage | Devices (W in um; gate) |
|---|---|
| clock inverters | MP1 0.80, MN1 0.50 (CLK, gives CKB); MP2 0.88, MN2 0.70 (CKB, gives CK) |
| master gate, D to M | MP3 0.60 (CK), MN3 0.50 (CKB) |
| master inverter, M to MB | MP4 0.88, MN4 0.70 |
| master feedback, MB to MF to M | MP5 0.30, MN5 0.31 (MB); MP6 0.30 (CKB), MN6 0.31 (CK) |
| slave gate, MB to S | MP7 0.66 (CKB), MN7 0.31 (CK) |
| slave inverter, S to SB | MP8 0.88, MN8 0.60 |
| slave feedback, SB to SF to S | MP9 0.30, MN9 0.31 (SB); MP10 0.30 (CK), MN10 0.31 (CKB) |
| output inverter, S to Q | MP11 2 x 0.84, MN11 2 x 0.37 |
| QN inverter, SB to QN | MP12 0.88, MN12 0.60 |

The slave gate's NMOS stays at 0.31 um, because its gate contact sits on the channel track just above the NMOS row. S therefore falls late, which the first layout showed as a duty cycle of 47.19 % (tt) and 47.40 % (ss); the wider output PMOS and the narrower slave-gate PMOS of the table bring it near 50 %.

The clock inverters sit at the left end and the output inverter at the right. The PMOS row starts at y = 2.06 um, the lowest that the NWell enclosure allows, which leaves two Metal1 tracks over it: one brings QN back from the QN inverter to the master gate, and the other carries CK to the transmission gates and then S to the output inverter. Every drain joins its NMOS and PMOS contacts on vertical Metal1, except SF, whose drains meet on a short poly bridge under the S track, and MF. CKB reaches the master gates on the poly of the second clock inverter and hops under MB and S on short poly runs, and CK crosses M and S on the crossed transmission-gate polys. The redraw took the cell from 20 to 23 sites.

One Metal2 strap stays, on the internal net MF (x 3.095 to 3.305 um, an obstruction in the LEF). Both M, on its way to the M inverter's NMOS gate, and CKB, on its way to the slave, must cross MF's column in the channel. The two tracks over the PMOS row are taken there by QN and CK, a poly bridge like SF's leaves room for only one track between its contacts, and a bridge with a CKB hop stacked on it needs about 0.16 um more channel height than the rows leave. M has no poly path to the M inverter, whose gate sits behind the feedback inverter's, and CKB cannot come down past that inverter on poly, because its supply diffusion and source are in the way. The CLK pin is a Metal1 bar 0.75 by 0.27 um (x 0.56 to 1.31 um) and Q a bar 0.98 by 0.30 um (x 9.91 to 10.89 um) across its drain strip, so a Via1_XX pad fits anywhere along 0.46 and 0.69 um of x inside them.

### tspc_div23_x1

The cell holds two state bits, A (which is Q) and B. On each rising CLK, A takes NOR(A, B) and B takes A AND MC. With MC low, B stays low and Q toggles (divide by 2). With MC high the states (AB) run 00, 10, 01, so Q is high for one input period in three (divide by 3). The unused state 11 leaves in one edge. MC is sampled at the rising CLK edge, so it has setup and hold times.

Each bit is a TSPC flip-flop of the same three stages as tspc_div2_x1, and its next-state gate is the clocked first stage itself. A TSPC flip-flop's n-latch output is the complement of what its first stage saw, so the first stage of A is the NAND of AN and BN (which is A OR B, so AN takes A OR B and A takes NOR(A, B)) and the first stage of B is the NAND of Q and MC (BN takes NOT(A AND MC)). B needs no output inverter, and Q is A through the output inverter.

| Stage | Devices (W in um) |
|---|---|
| A, clocked p-stage, NAND of AN and BN to XA | MPA1 0.84 (AN) and MPA2 0.84 (BN) in parallel, MPA3 0.84 (CLK), MNA1 0.72 (AN) and MNA2 0.72 (BN) in series |
| A, precharged n-stage, XA to YA | MPA4 0.84 (CLK), MNA3 0.72 (XA), MNA4 0.83 (CLK) |
| A, n-latch, YA to AN | MPA5 2 x 0.84 (YA), MNA5 1.11 (CLK), MNA6 0.9 (YA) |
| output inverter, AN to Q | MPQ 2 x 0.56, MNQ 2 x 0.71 |
| B, clocked p-stage, NAND of Q and MC to XB | MPB1 0.84 (Q) and MPB2 0.84 (MC) in parallel, MPB3 0.84 (CLK), MNB1 0.72 (Q) and MNB2 0.72 (MC) in series |
| B, precharged n-stage, XB to YB | MPB4 0.84 (CLK), MNB3 0.72 (XB), MNB4 0.83 (CLK) |
| B, n-latch, YB to BN | MPB5 2 x 0.84 (YB), MNB5 0.74 (CLK), MNB6 0.6 (YB) |

The first cut used the second and third stages and the output inverter of tspc_div2_x1 as they are. It divided up to 5.66 GHz (tt) and 3.34 GHz (ss) with MC low and 4.80 and 2.94 GHz with MC high, below both toggle-rate targets. Its extracted netlist was then swept with the widths and diffusion of one device group at a time scaled by 1.3 and the wiring kept (scratch decks outside the project, not kept). Wider first stages, stage-2 devices, precharge PMOS or output inverter divided no faster or slower, so the n-latches limit the cell. A's n-latch NMOS (MNA5 and MNA6) and both n-latch PMOS (MPA5 and MPB5) 1.5 times wider gave the highest rates, and NMOS twice as wide gave less. Those are the sizes above. From left to right the layout holds B's second and third stages, A's three stages, the output inverter, and B's first stage with MC at the right end. MPA5 and MPB5 are drawn as two 0.84 um fingers each, so their gates can be contacted in the channel. MNA5 is wider than the 0.96 um of NMOS that the template's NWell and pSD leave in the bottom row, so the NWell and the pSD hint start 0.20 um higher (at y 1.95 and 1.96 um) over x 6.70 to 8.02 um, 0.31 um either side of MNA5, and the cells from MNA6 rightwards sit 0.17 um further right to give YA a poly contact beside MNA6. The NWell keeps its full height at both cell edges, so the cell abuts as every other. Two internal nets run on Metal2, each with its reason in the layout script. XB runs from its drains at the right end to its only gate, MNB3, at the left end, and AN runs back to the MPA1 and MNA1 gates past the XA and YA hookups. The stages form a ring (A's three stages, the inverter, then B's three stages and back to A), and with B's first stage at the right end one link must cross most of the cell, where every Metal1 track is taken by another net. The pins are Metal1 bars on track C (y 1.68 to 1.89 um): CLK from x 0.98 to 7.30 um over the CLK gate contacts, Q from 7.82 to 8.66 um, and MC from 10.36 to 11.31 um over the MPB2 and MNB2 gate. By the drawn coordinates a Via1_XX pad with its Metal1 enclosure fits along about 6.0, 0.55 and 0.6 um of x inside them, spans read off the layout script's coordinates and computed by no check, and the pin-access check below passes every pin.

## Pin access

A cell can pass every sign-off check and still leave the router no way onto a pin, which only shows when a block is routed. `make access` (`lintel::access`, a stage of `make test`) runs OpenROAD's pin access on each cell as the flow scripts meet it. layout/pin_access.tcl reads the technology LEF and the standard-cell LEF of the platform in `$FLOW_HOME/platforms/ihp-sg13g2` and the cell's own LEF, places the cell in R0 and MX at 7 consecutive site offsets (3.36 um, after which the 0.42 um Metal2 tracks and the 0.48 um sites line up again), each between `sg13g2_buf_4` and `sg13g2_inv_1`, lays the platform's tracks with its make_tracks.tcl, sets the routing layers to Metal2 to Metal5 and runs `pin_access` as the flow's global_route.tcl does. Each placement is a copy of the macro of its own, because the database keeps a pin's access points by master and by an index that OpenROAD's Tcl interface does not reach. The script writes every access point that pin access stored, marked on a Metal2 track where its x lies on one of the platform's Metal2 tracks, and lintel judges that report (build/runs/access-CELL/access.txt).

A signal pin passes when it is drawn on no layer but Metal1, no obstruction on its layer overlaps it, and in every placement it has at least two access points more than 0.08 um apart, one of them on a Metal2 track. The points are taken greedily from a point on a track, each more than 0.08 um from every point already taken, and the count is the number taken from the best such start. The LEF comes from `lef write -nomaster`, which leaves the gate poly (a masterslice layer in the kit's Magic technology) out of the pins and obstructions, as in the kit's own LEF. Plain `lef write` put the gate poly that joins a pin into the pin, and the check now fails such a pin. The check prints the least count of each pin with the placement that gave it, and fails naming the cell, pin, orientation and offset.

The run of `make access` on 2026-12-23 (folders build/runs/access-CELL/, after tspc_div23_x1 was resized) gave the least counts below, with the placement that gave each and the number of points that pin access stored there. Every pin has a point on a Metal2 track in every placement, and no cell has a fault.

| Cell | Pin | Least count | Placement | Points there |
|---|---|---|---|---|
| tspc_div2_x1 | CLK | 3 | R0, offset 0 | 3 |
| tspc_div2_x1 | Q | 3 | R0, offset 4 | 3 |
| c2mos_div2_x1 | CLK | 3 | R0, offset 1 | 3 |
| c2mos_div2_x1 | Q | 5 | R0, offset 0 | 5 |
| tgms_div2_x1 | CLK | 3 | R0, offset 0 | 9 |
| tgms_div2_x1 | Q | 3 | R0, offset 0 | 3 |
| tspc_div23_x1 | CLK | 3 | R0, offset 2 | 3 |
| tspc_div23_x1 | MC | 3 | R0, offset 0 | 3 |
| tspc_div23_x1 | Q | 3 | R0, offset 1 | 5 |

Before the redraw, the same check on the plain `lef write` views of commit baf5e68, copied outside the project, found no access point for tspc_div2_x1 CLK in MX, one point for tgms_div2_x1 CLK, a Metal2 shape in the tgms_div2_x1 Q pin, and no point on a track at some offsets for c2mos_div2_x1 CLK and Q and tgms_div2_x1 Q.

tests/access.test runs the check on six made-up three-site cells in tests/cases/: one whose pin is a 0.66 by 0.32 um bar, which passes, and one each with the pin narrowed to 0.10 um, under a Metal1 obstruction, under a Metal2 obstruction, 0.21 um wide between Metal1 0.18 um away on both sides (design review P2), and joined to a gate poly finger in its port, which fail with the cell and pin named. It also computes where the 0.42 um tracks fall at each offset from the site and track pitches alone, apart from the database's tracks, and holds the report's on-track marks to that, and it fails a LEF with two macros, a missing LEF or FLOW_HOME, two LEF files of one name, and garbled or cut-short reports.

A trial route outside the project (2026-12-23, files not kept) then took three copies of the chain sg13g2_buf_4, tspc_div2_x1, buffer, c2mos_div2_x1, buffer, tgms_div2_x1, buffer through the flow scripts on ihp-sg13g2 with the committed LEF and tt Liberty and every instance dont_touch. Pin access found a point for all 42 cell pins, with no DRT-0073, and detailed routing ended with 0 violations and a merged final GDS. The placer put tspc_div2_x1 and tgms_div2_x1 in both R0 and MX but c2mos_div2_x1 in R0 only, so the flipped c2mos_div2_x1 has only the check above behind it.

The kit's sg13g2_dfrbp_1 was run through the same check once, from a copy of its macro outside the project (2026-12-23). CLK, Q, Q_N and RESET_B pass, but D fails at offsets 3 to 5 in both orientations, where its 0.345 um wide pin gets only off-track points. Our rule is therefore stricter than the kit's own cells, which leave the router an off-track via at such offsets.

## Characterisation

`lintel::char` simulates each cell with ngspice on the netlist that `signoff extract` writes, at the corners of the specification, tt (1.20 V, 25 C) and ss (1.08 V, 125 C), which it reads from signoff/lintel.limits.toml, and `lintel::views` turns the results into build/lib/lintel_tt_1p20V_25C.lib, build/lib/lintel_ss_1p08V_125C.lib and build/verilog/CELL.v. The benches are plain decks under bench/. Each run gets a folder of its own under build/runs/ with the deck, its include files and ngspice.log, so any point can be rerun with `ngspice -b` inside that folder (PDK=ihp-sg13g2). Runs are spread over as many ngspice processes as there are cores, one thread each, and every search is limited by a count of steps.

The CLK input is a straight ramp whose 20 to 80 % time is the Liberty slew, and delays are taken at 50 %, as in the kit's own Liberty. Every cell powers up with Q low (net QN high, or AN and BN high for tspc_div23_x1) and CLK low, which Liberty and Verilog take as state 0. A divide-by-2 cell is an `ff` group in the Liberty. tspc_div23_x1 is a `statetable` over CLK and MC with the internal pins A and B, because OpenSTA warns when one `ff` group's next state names another's, and its MC pin has setup and hold tables over MC slew and CLK slew for both MC edges. Its Verilog model holds the same rule, with one `$setuphold` that takes the greater of the rise and fall figures at the middle of each table. The benches take the power-up nets from the cell's start key in signoff/lintel.toml, which `signoff` reads too. For the static cells these include both latches, and the master's nets carry the levels it has with CLK low, where it follows D (QN).

| Bench | What it gives | Step limit |
|---|---|---|
| bench/slew_CELL.sp with bench/slew.inc | whether the cell divides with a slow CLK edge on its pin; the search starts at 20 ps and lengthens by 1.5 times, at most 12 steps (2594.9 ps) | a fifth of the CLK ramp, at most a fifth of the 100 ps that the division judge leaves around each Q crossing |
| bench/arc.sp | Clk-Q delay and Q transition for both Q edges, internal energy of each Q edge and of the falling CLK edge, and CLK charge over swing, at one slew and load | a fifth of the CLK ramp, at most a fifth of 14 ps, the fastest Q edge that the bench resolves (spec/char.tcl) |
| bench/pulse_high.sp, bench/pulse_low.sp | whether the cell keeps its sequence around one short high or low CLK pulse among normal phases, or around 12 short phases in a row, a periodic clock from there on, with Q read before every later rising edge; one run for each state, with the first short phase at the edge that leaves it; for one pulse, widths step by 1.25 times until a pass and a fail bracket the edge (at most 6 steps), then 4 bisections; where the 12 phases fail at that width, it steps up by 1.25 times until they pass (at most 6 steps), then 4 bisections | a fifth of the fastest of the CLK ramp, the short pulse and 20 ps (spec/char.tcl) |
| bench/leakage.sp | supply power at the operating point with CLK stopped low or high, one run for each level and state (and each MC level of a 2/3 cell) | none (operating point) |
| bench/constraint.sp | for a 2/3 cell, whether B is loaded as it should be when MC rises or falls at a given time before (setup) or after (hold) the CLK edge that loads it, and the MC charge over swing, taken from one run an edge with MC moving 0.4 ns before the edge at the middle slews | a fifth of the fastest of the CLK ramp, the MC ramp and 20 ps, under BN's fastest fall (spec/char.tcl) |

Each step limit is multiplied by 0.19731, not 0.2, to keep it off round numbers: with steps of exactly 1 ps, ngspice 45 can land 1e-24 s short of a source breakpoint and stop with "timestep too small". The pulse benches place the extracted `sg13g2_inv_1` as the Q load, as the rate and slew benches do, and lintel stops if a Q transition in the tables is faster than the 14 ps that the arc bench's limit assumes. A search that divides at every slew up to its twelfth step takes 2594.9 ps as its slowest slew, marked as the end of the search.

A 2/3 cell is characterised at both MC levels where MC matters. The slew search runs at each level, and the axis ends at half the least result. Each CLK to Q point runs with MC low and with MC high (where Q rises on the fourth edge) and keeps, for each Q edge, the delay and transition of the slower level, because a table without a `when` must hold the slowest side state; the energies come from MC low, where every rising edge toggles Q. The pulse-width searches run at both MC levels and the table keeps the wider width at each slew, because a `min_pulse_width` table has no `when`; with MC high a run is made from each of the three states. The leakage is taken in every state of CLK, Q and MC (Q high is state 10, because state 11 is never reached).

MC setup and hold tables run over the three CLK slews and three MC slews of the pulse-width axis, for a rising and a falling MC, and the MC max_transition is the end of that axis. From state 00 the first CLK edge gives state 10, so the second edge loads B from MC. Where B must take 1, its n-latch output BN must fall no more than 10 % later than it does with MC held high, and end within 10 % of ground; where B must stay 0, BN must end the edge's high phase within 10 % of VDD. Q must also be right one edge later. Between the two lies a window of about 26 ps for a rising MC at the middle slews (tt) in which BN stops at mid-rail or falls late, and there Q can come out either way from one run to the next, so a rule that read Q alone put the boundary inside that window. BN dips on every edge that keeps it high, because the n-latch's clocked NMOS opens before its precharged gate falls, and a slow MC deepens the dip; the dip is not judged, because B's only load, A's first stage, reads BN while CLK is low. Each search comes from the side that works: it moves by 10 ps (doubled while it still fails) until a value works, then down by 10 ps until one fails, and bisects that step to 1 ps, so a narrow window that works again beyond the first failure stays out of the figure. The points of a table are taken in a snake over CLK slew and MC slew, each from its neighbour's result. The bench resolves BN with a step of at most a fifth of 20 ps, and lintel stops if BN falls faster than 20 ps (20 to 80 %) in a run with MC held high, which sets each point's reference; the fastest such fall is 26.0 ps, at tt and a CLK slew of 15.4 ps (`make char`, runs tspc_div23_x1-tt-reference-slew15.3773-mcslewM-offset0).

The CLK slew axis ends at half the slowest slew that divided, and the same end is used at both corners: 864.976 ps for tspc_div2_x1 and 1297.46 ps for the static cells. The Q load axis runs from 1 to 100 fF. A point is added to the slew axis where the delay bends sharply (tspc_div2_x1 adds 168.7 ps at tt and 354.6 ps at ss). Pulse-width tables have three CLK slews, and each search starts from its neighbour's result.

### Step-limit comparison

Until commit fdd1c83 every characterisation bench limited its step to 0.9731 ps and the rate bench to a 257th of its period. The limits of the arc, slew and rate benches in the table above, with the pulse benches' limit of that time (a fifth of the faster of the ramp and the pulse, on decks with two short pulses a run), were compared once with those, value by value, with `lintel::compare` (tcl/lintel/compare.tcl, tests in tests/compare.test) on 2026-12-23. The old Liberty is lib/ of fdd1c83, from `make char` in a checkout of that commit. The new one is from `make char` in a checkout of fdd1c83 with only the step limits of bench/arc.sp, bench/pulse_high.sp, bench/pulse_low.sp, bench/slew.inc and bench/rate.inc changed to the new ones, so both use the 8-step slew search (axis end 256.289 ps) and the same Q load in the pulse benches. The bands are the issue's: delays and transitions within 1 % or 0.5 ps, energies and capacitances within 2 %, pulse widths within one bisection step (a ratio of 1.25^(1/16), 1.014), and every other value (indexes, leakage, areas, functions, max_transition) identical.

| Kind | Values (tt and ss) | Outside the band | Worst, in % | Worst, in ps |
|---|---|---|---|---|
| delay | 300 | 0 | 0.093 % (tspc_div2_x1 tt, cell_rise at 10.3 ps and 1 fF, 82.91 to 82.83 ps) | 0.109 ps (tspc_div2_x1 ss, cell_rise at 10.3 ps and 100 fF) |
| transition | 300 | 0 | 0.91 % (tspc_div2_x1 tt, fall_transition at 69.2 ps and 1 fF, 14.99 to 15.13 ps) | 0.137 ps (the same value) |
| energy | 360 | 0 | 0.115 % (tspc_div2_x1 tt, CLK fall_power at 10.3 ps) | |
| capacitance | 18 | 0 | 0.036 % (tgms_div2_x1 ss, CLK fall_capacitance) | |
| pulse width | 36 | 0 | one bisection step, 1.405 % (tspc_div2_x1 tt high pulse at 69.2 ps, 121.56 to 119.88 ps) | 4.17 ps (three of the ss pulses at 256.3 ps, 300.95 to 296.78 ps) |
| every other value | 922 | 0 | identical | |

The fmax of every cell and of sg13g2_dfrbp_1 at tt and ss stayed within one bisection step: c2mos_div2_x1 at tt went from 3.021 to 3.039 GHz and tspc_div2_x1 at ss from 3.590 to 3.612 GHz, and the other six are unchanged (`lintel::compare -fmax`, build/char of `make study` in both checkouts). The fmin is 10 kHz at tt and 100 kHz at ss with both limits. The slew bench is judged by its verdict, which no Liberty value shows: the 12 slew decks of `make char` at 1730.0 and 2594.9 ps (each cell at tt and ss) were run again with the old 0.9731 ps limit, and all 12 verdicts were the same (tspc_div2_x1 fails at 2594.9 ps under both; at ss its Q strays 13.2 % of VDD from its rail with the new limit and 15.5 % with the old).

A first try tied the arc bench's limit to the load, a fifth of 12 ps plus 1.4 ps a fF, which is under every Q transition in our Liberty. It kept delays and transitions inside their bands but put 8 internal energies at 40 and 100 fF between 2.15 % and 4.18 % off (c2mos_div2_x1 tt rise_power at 256.3 ps and 100 fF, 22.21 to 23.13 fJ), so the arc bench keeps the 14 ps limit at every load. The pulse benches were also checked on the 12-step axis, where no old run exists: the two runs either side of the low-pulse width of tspc_div2_x1 at tt and 865.0 ps (85.78 and 84.59 ps) and of the high-pulse width of c2mos_div2_x1 at ss and 1297.5 ps (621.51 and 612.91 ps), run again with the 0.9731 ps limit, gave the same pass and fail, with every Q level within 3 mV of the new run's. The quiet spans of the pulse benches (half periods of at least 1 ns) were not shortened, because the limits alone brought the cost under its target.

The TSPC cell holds its state only while the clock runs. With CLK stopped, its floating nodes settle, so the leakage in the Liberty is that of the settled operating point. With CLK stopped low the cell ends with Q low. With CLK stopped high it ends with Q high and the precharged node Y at about 0.66 V (tt, printed from the operating point of build/runs/tspc_div2_x1-tt-leakage-q1 after the resize), which half opens both transistors of the third stage and draws a cross current. Table 4 gives both values.

A static cell keeps its state in both phases, and lintel refuses a leakage operating point whose Q is not within 10 % of the state's rail. Its master holds the next state while CLK is low and the present one while CLK is high, so the operating point with CLK high takes the master's start levels inverted (the nets are listed in spec/char.tcl). With the CLK-low levels kept, the c2mos_div2_x1 operating point at tt and CLK high lands on the other state, which tests/crosscheck.test shows.

Each pulse run starts the cell from its start key and holds one short pulse among normal phases, at the edge that leaves one state: the second edge leaves Q high (state 10 of a 2/3 cell), the third Q low (state 01 with MC high), and with MC high the fourth leaves state 00. The run goes on for one normal edge after the pulse, and for at least four edges with MC high, and Q is read 5 ps before every rising edge and at the end of the last low phase, so a Q that sags in the low phase after the pulse fails the run, as does a miscount that shows on Q one edge later. A width works when every state's run keeps the sequence, and the search tries first the state that failed last in the same table. Each state has a run of its own because a pulse can pass only after an earlier short pulse: with MC high at tt and 103.8 ps slews, a 95.9 ps low pulse out of state 00 kept the sequence one normal edge after a short pulse out of state 10, and on its own leaves Q at 0.57 VDD before the next rise (scratch decks outside the project, not kept).

A width that works as one short pulse is then run as a periodic clock: the 12 phases of that polarity from the one at the edge that leaves a state are all that wide, the phases between them are normal, and the run goes on for one normal edge after them, again with a run for each state. Where a state's run loses the sequence, the width steps up by 1.25 times until every state's run keeps it, and the last step is bisected 4 times, so each point of a table keeps the wider of the two widths. One short pulse always follows a normal phase, which restores the precharged nodes, and a train does not: with MC high at tt and a CLK slew of 384.4 ps, low phases of 150.9 ps kept the divide by 3 of tspc_div23_x1 as one pulse from each state, but in a row from state 10 they recharged a discharged YA or YB only to about a quarter of VDD, AN stopped at mid-rail before rises 5, 9 and 13, and Q rose one edge late each cycle (run tspc_div23_x1-tt-pulse_low-mc1-edge2-count12-slew384.434-width150.9, with YA, YB and AN read by a scratch deck outside the project, not kept). The same width already failed with 3 phases in a row from state 10 and with 2 from state 01, and 155 ps, which 12 phases keep, also kept the sequence with 14 phases from state 10 and 13 from state 01 (scratch runs of the same bench, not kept).

## Rate benches

The rate bench is the circuit the specification judges a divider in. An ideal 20 ps ramp drives `sg13g2_buf_4`, the buffer drives CLK, and one `sg13g2_inv_1` loads Q. The input runs at `rate_ghz` for 4 settling periods and then 8 output periods, the window that the division judge (bench/divides.inc) reads. The judge takes its times from Q's own crossings of VDD/2 and never from the input edges, because where a Q edge lands against an input edge moves with the rate.

| Figure | The cell divides when |
|---|---|
| `q_rises` | Q crosses VDD/2 upward exactly 8 times in the window |
| `q_mistimed` | no rise comes more than a quarter input period early or late against `ratio` input periods after the rise before it (the figure counts those that do) |
| `q_level_pct` | Q stays within 10 % of VDD of its rail everywhere in the window, except within a quarter input period (at most 100 ps) of each of its crossings; the figure is the worst distance from the rail in % of VDD |
| `driver_swings` | CLK swings to within 10 % of both rails over the window (1) |

`divides` is 1 when all four hold. Between two crossings Q stays on one side of VDD/2, so the level figure holds Q near VDD after each rise and near ground after each fall. A missing input of the judge (a net or vector it reads) makes ngspice report an error that names it, and a garbled one, such as a ratio that is not a whole number, gets an error line of its own, so no figure is printed and the run fails. The slew bench uses the same judge. When the cell divides, the rate bench also gives Clk-Q rise and fall (CLK 50 % to Q 50 %) and the duty cycle of Q, averaged over the 8 output periods.

Each cell has its own small decks, bench/rate_CELL.sp and bench/slew_CELL.sp, which place the cell by name and include the shared body (bench/rate.inc or bench/slew.inc, with the division judge in bench/divides.inc). The same decks serve `signoff`, which runs them for the specification rows, and lintel, which runs them in its own run folders with the same corner, parameters and extracted netlists. The kit's `sg13g2_dfrbp_1` runs on bench/rate_sg13g2_dfrbp_1.sp with Q_N tied to D and RESET_B high.

| Command | What it does |
|---|---|
| `lintel::fmax -cells {...} -corners {tt ss}` | highest rate that divides, for each cell and for `sg13g2_dfrbp_1` beside it, plus Clk-Q and duty at the Clk-Q rate of the duty rows (2 GHz at tt, 1 GHz at ss); it prints the cells below the toggle-rate target and marks a figure that the driver limits |
| `lintel::fmin -cells {...} -corners {tt ss}` | lowest rate that divides, for cells with a lowest-rate row (the dynamic ones) |

The fmax search starts at the cell's floor rate at the corner, taken from its binding row (4.0 GHz at tt and 2.4 GHz at ss for tspc_div2_x1), or at 2 GHz for a cell with no floor row. A start that does not divide is halved, at most 3 times. The rate then steps up by 5 % until the first failure, at most 20 steps, and the last step is bisected 3 times. The search never bisects a wide bracket, because a failing divider can divide by 4 and still toggle at a higher rate. The fmin search goes down by decades from 100 MHz, at most 6, and bisects the last decade twice. A search that reaches a step limit gives no figure, only its reason. Every setting is in spec/char.tcl, and results are kept in build/char/ with the run folder of each figure.

The rate decks integrate with Gear's method, because the trapezoidal rule stopped on the floating nodes of tspc_div2_x1 at 31.6 kHz (ss) with "timestep too small". Their step limit is a fiftieth of the input period (times 0.19731 / 0.2, as on the other benches), so a slow rate costs no more steps than a fast one. From 500 MHz up it is at most a fifth of the 20 ps input ramp, because Clk-Q and the duty cycle are read there (at 1 and 2 GHz by the specification, at fmax by the study): with a fiftieth alone, an ideal divider's Clk-Q read 10 ps late at 2 GHz (tests/fmax.test, cases judge-clkq). A five-hundredth of the period below 500 MHz was tried and stopped tspc_div2_x1 at 31.6 kHz (ss) with "timestep too small" on node x1_n1.

## Hold bench

A static cell must keep its state with the clock stopped. The hold bench (bench/hold_CELL.sp, with the shared body bench/hold.inc and its judge bench/hold_judge.inc) drives the cell as the rate bench does, at 500 MHz, and stops CLK for 1 ms four times: low after rising edges 4 and 7, and high at edges 10 and 13. Its step limit stays at 1.013 us, far above its 2 ns clock period, because a limit tied to the edges would take 4 ps steps through each 1 ms stop (design review V2). The hold judge reads Q only as levels at its samples. A divide-by-2 changes state on every edge, so each clock phase is held once with Q low and once with Q high. Q is sampled 100 ps before every rising edge from the fourth on, and once after the last. These samples stay at fixed times, unlike the rate judge's windows, because the clock stops. tests/hold.test requires every Q crossing of both static cells to lie at least 100 ps from a sample at tt and ss, which is the guard the rate judge keeps around Q's crossings.

| Figure | Meaning |
|---|---|
| `hold_move_pct` | worst move of Q within any stop, from its level half a period after the stop began, in % of VDD; not printed when no stop was found |
| `hold_sequence` | 1 when every sample lies within 10 % of a rail, Q changes at every edge, across the stops too, and all four phase and state cases were held |
| `hold_cases` | how many of the four cases were held |
| `hold_offrail` | samples that were off both rails |
| `hold_q_gap_ps` | least time from a sample to a crossing of VDD/2 by Q |

The specification holds c2mos_div2_x1 and tgms_div2_x1 to a move below 10 % of VDD and an exact sequence at tt and ss. The kit's sg13g2_dfrbp_1 runs on bench/hold_sg13g2_dfrbp_1.sp as a static reference. tspc_div2_x1 is dynamic and has no hold row. Its deck, bench/hold_tspc_div2_x1.sp, serves tests/hold.test, which checks that the bench sees a cell that loses its state.

## Results

Table 1. Area, from the lvs figure `CELL.area_um2` of `signoff run signoff/lintel.toml` on 2026-12-23, after the redraw for pin access; sg13g2_dfrbp_1 from SIZE 13.92 BY 3.78 in the kit's sg13g2_stdcell.lef

| Cell | Sites | Area (um2) |
|---|---|---|
| tspc_div2_x1 | 12 | 21.773 |
| c2mos_div2_x1 | 23 | 41.731 |
| tgms_div2_x1 | 23 | 41.731 |
| tspc_div23_x1 | 24 | 43.546 |
| sg13g2_dfrbp_1 | 29 | 52.62 |

Table 2. Rate bench, from `make study` on 2026-12-23 with the division judge of the section "Rate benches", the step limits of the section "Characterisation" and the rate bench's trtol of 1 from 1 MHz up (`lintel::fmax`, results in build/char/, run folders in build/runs/). Clk-Q and duty are taken at 2 GHz (tt) and 1 GHz (ss). tspc_div23_x1 is given at each MC level, with its resized n-latches.

| Cell | Corner | fmax (GHz) | Run of the last rate that divided | First rate that failed, and why | Clk-Q rise / fall (ps) | Duty (%) | Run of the Clk-Q point |
|---|---|---|---|---|---|---|---|
| tspc_div2_x1 | tt | 6.06 | tspc_div2_x1-tt-rate-6.05757GHz | 6.0945 GHz: swing, Q still 12.26 % of VDD above ground a quarter period after its falling crossing | 95.8 / 113.4 | 51.78 | tspc_div2_x1-tt-rate-2GHz |
| tspc_div2_x1 | ss | 3.61 | tspc_div2_x1-ss-rate-3.61238GHz | 3.63454 GHz: swing, Q 11.12 % of VDD from its rail | 155.9 / 184.6 | 51.46 | tspc_div2_x1-ss-rate-1GHz |
| c2mos_div2_x1 | tt | 3.06 | c2mos_div2_x1-tt-rate-3.05776GHz | 3.07675 GHz: ratio, 6 rises, 5 of them off their time | 169.3 / 196.4 | 52.71 | c2mos_div2_x1-tt-rate-2GHz |
| c2mos_div2_x1 | ss | 1.83 | c2mos_div2_x1-ss-rate-1.83465GHz | 1.84605 GHz: swing, Q 10.11 % of VDD from its rail | 278.9 / 316.1 | 51.86 | c2mos_div2_x1-ss-rate-1GHz |
| tgms_div2_x1 | tt | 3.31 | tgms_div2_x1-tt-rate-3.31036GHz | 3.3303 GHz: swing, Q 10.97 % of VDD from its rail | 164.2 / 178.0 | 51.38 | tgms_div2_x1-tt-rate-2GHz |
| tgms_div2_x1 | ss | 1.97 | tgms_div2_x1-ss-rate-1.97425GHz | 1.98621 GHz: swing, Q 10.81 % of VDD from its rail | 272.4 / 288.6 | 50.81 | tgms_div2_x1-ss-rate-1GHz |
| tspc_div23_x1, MC low | tt | 6.56 | tspc_div23_x1_mc0-tt-rate-6.5563GHz | 6.59702 GHz: swing, Q 17.68 % of VDD from its rail | 90.0 / 98.8 | 50.89 | tspc_div23_x1_mc0-tt-rate-2GHz |
| tspc_div23_x1, MC low | ss | 4.01 | tspc_div23_x1_mc0-ss-rate-4.00708GHz | 4.03151 GHz: swing, Q 12.51 % of VDD from its rail | 143.9 / 158.4 | 50.73 | tspc_div23_x1_mc0-ss-rate-1GHz |
| tspc_div23_x1, MC high | tt | 5.77 | tspc_div23_x1_mc1-tt-rate-5.76911GHz | 5.80429 GHz: swing, Q 10.84 % of VDD from its rail | 90.6 / 98.7 | 33.87 | tspc_div23_x1_mc1-tt-rate-2GHz |
| tspc_div23_x1, MC high | ss | 3.52 | tspc_div23_x1_mc1-ss-rate-3.52479GHz | 3.54589 GHz: swing, Q 10.13 % of VDD from its rail | 144.7 / 158.2 | 33.78 | tspc_div23_x1_mc1-ss-rate-1GHz |
| sg13g2_dfrbp_1 | tt | 3.28 | sg13g2_dfrbp_1-tt-rate-3.27815GHz | 3.29851 GHz: ratio, 9 rises, 2 off their time | 165.7 / 165.7 | 50.00 | sg13g2_dfrbp_1-tt-rate-2GHz |
| sg13g2_dfrbp_1 | ss | 1.98 | sg13g2_dfrbp_1-ss-rate-1.97993GHz | 1.99231 GHz: ratio, 9 rises, 2 off their time | 265.2 / 269.6 | 50.22 | sg13g2_dfrbp_1-ss-rate-1GHz |

Every cell was redrawn for pin access (section "Pin access") after the table of commit baf5e68, which gave 5.98 and 3.61 GHz for tspc_div2_x1, 3.04 and 1.82 GHz for c2mos_div2_x1 and 3.23 and 1.96 GHz for tgms_div2_x1 (tt and ss). The first redraw of tspc_div2_x1, with X on poly and the same sizes, fell to 5.84 and 3.46 GHz and missed both toggle-rate targets, because its new QN and Y wiring ran side by side and added 0.06 fF between them and 0.09 fF to Y. Routing QN back over a jog on track D, so that Y takes its gate directly, alone changed nothing measurable, and MN3 at 0.83 um alone gave 5.95 GHz at tt. Both together with the CLK bar raised 0.07 um off Y give the figures above (runs of `lintel::fmax` in a scratch worktree for each step, not kept). The static cells gained a little, c2mos_div2_x1 because QN lost 1.2 fF, and its duty cycle moved from 50.08 to 52.71 % at tt, inside the 53 % limit, because CK and CKB now run side by side. With the step limits of the section "Characterisation" in place of a 257th of the period, c2mos_div2_x1 at tt moved from 3.02 to 3.04 GHz and tspc_div2_x1 at ss from 3.59 to 3.61 GHz, one bisection step each, and every Clk-Q moved by at most 0.4 ps and every duty cycle by at most 0.01 % (the table of 2026-12-22 against this one). Before that, the judge that sampled Q at the input edges put tspc_div2_x1 at 5.11 GHz (tt) and 3.20 GHz (ss), because a Q edge that crossed VDD/2 just before an input edge read as off its rail (design review J1).

tspc_div2_x1 stops on its swing and not on its ratio. At its first failing rate it still gives exactly 8 rises on time, but QN no longer reaches VDD: node Y is precharged again before QN has risen, so QN floats and the output inverter pulls Q down slowly against its half-open PMOS. Netlist-level runs of the extracted netlist of baf5e68 at tt (scratch decks outside the project, not kept, 2 % steps without bisection) had found that widening MN3, the clocked foot of the precharged stage, by 15 % makes the cell divide at 6.10 GHz, and that a wider output inverter does not help (an MP5 15 % wider failed at 5.98 GHz). The same runs on the first redraw divided at 6.0 GHz (tt) and 3.6 GHz (ss) with MN3 at 0.83 um, and at 6.1 GHz (tt) with MN2 at 0.83 um too, which is why MN3 was built at 0.83 um. MN2 stays at 0.72 um, because its poly contact on track B sits where a taller diffusion would go. The plain deck of tests/crosscheck.test, which judges by Q's period and extremes and not by Q's level between crossings, still divides at 6.4 GHz and fails at 6.5 GHz at tt, where Q's low no longer reaches within 10 % of ground (runs crosscheck-rate_plain-probe-6.4 and -6.5, made with that deck).

tspc_div23_x1 stops on its swing at both MC levels, like tspc_div2_x1. With MC low it divides faster than tspc_div2_x1, because its n-latches are wider. With MC high it is 12 % slower at tt. In the netlist sweeps a wider first stage of B made it slower, not faster, and the path that limits it with MC high was not traced further. It meets both toggle-rate targets with MC low and the ss target with MC high, and misses the tt target with MC high (5.77 against 6.0 GHz), which signoff/pending lists. Before the resize of its n-latches it reached 5.66 and 3.34 GHz with MC low and 4.80 and 2.94 GHz with MC high (`lintel::fmax` on that layout, runs not kept). A first resize with A's n-latch NMOS 1.5 times wider and nothing else reached 5.2 GHz (tt) with MC high in the netlist sweeps, and twice as wide gave less.

The resized cell first failed its lowest-rate row at tt with MC high: at 25 MHz the rate bench saw Q glitch to 21 % of VDD at the edge that takes state 01 to 00, where Q stays low. The same deck with a 9.7 ps step limit, or with ngspice's truncation-error limit trtol at 1 in place of its default 7, kept Q within 1.5 % of ground there, so the glitch came from the long steps of a slow rate and not from the cell. The rate bench therefore sets trtol to 1 from 1 MHz up (bench/rate.inc). Below 1 MHz the tighter limit stopped the fmin search of tspc_div23_x1 at 5.6 and 17.8 kHz with "timestep too small" on node BN, so the default stays there. With the change every fmax of table 2 is marked by the same run as before it, and no Clk-Q moved by more than 0.1 ps.

No fmax in table 2 is driver-limited. The buffer itself stops swinging to within 10 % of the rails between 8.7 and 12 GHz (an ideal divider on the rate bench, tests/fmax.test). The lowest rate at which tspc_div2_x1 divides is 10 kHz at tt and 100 kHz at ss (`lintel::fmin`, runs tspc_div2_x1-tt-rate-1e-05GHz and tspc_div2_x1-ss-rate-0.0001GHz), far below the 25 MHz row. Below it, at 5.6 kHz (tt) and 56 kHz (ss), Q still rises 8 times on time but sags 14.7 % and 14.2 % of VDD from its rail between crossings, the leak of design review V1. The static cells have no lowest rate. tspc_div23_x1 divides down to 56 kHz (tt) and 100 kHz (ss) with MC low and to 32 kHz (tt) and 178 kHz (ss) with MC high (`make study`, runs tspc_div23_x1_mc0-tt-rate-5.62341e-05GHz, tspc_div23_x1_mc0-ss-rate-0.0001GHz, tspc_div23_x1_mc1-tt-rate-3.16228e-05GHz and tspc_div23_x1_mc1-ss-rate-0.000177828GHz). Far below the 25 MHz row, some of its fmin runs stop ngspice with "timestep too small" on the floating node BN, and the fmin search counts such a run as a rate that does not divide, with the solver's message as its reason (tests/fmax.test, cases fmin-stopped-run and fmin-other-failure).

Table 3. Specification rows, as `signoff run signoff/lintel.toml` judged them on 2026-12-23 with the division judge of the section "Rate benches" and the step limits of the section "Characterisation" (every binding row passed; SIGNOFF OPEN, with only the routed block open). tspc_div23_x1 is given as MC low / MC high.

| Row | Limit | Kind | tspc_div2_x1 | c2mos_div2_x1 | tgms_div2_x1 | tspc_div23_x1 |
|---|---|---|---|---|---|---|
| floor rate, tt | divides at 4.0 GHz (TSPC), 2.5 GHz (static) | binding | divides | divides | divides | divides / divides |
| floor rate, ss | divides at 2.4 GHz (TSPC), 1.5 GHz (static) | binding | divides | divides | divides | divides / divides |
| toggle-rate target, tt | divides at 6.0 GHz | stretch | divides (fmax 6.06 GHz) | no (fmax 3.06 GHz) | no (fmax 3.31 GHz) | divides (fmax 6.56 GHz) / no (fmax 5.77 GHz) |
| toggle-rate target, ss | divides at 3.5 GHz | stretch | divides (fmax 3.61 GHz) | no (fmax 1.83 GHz) | no (fmax 1.97 GHz) | divides (fmax 4.01 GHz) / divides (fmax 3.52 GHz) |
| duty cycle, 2 GHz tt | 47 to 53 % (divide by 2), 30.3 to 36.3 % (divide by 3) | binding | 51.78 % | 52.71 % | 51.38 % | 50.89 % / 33.87 % |
| duty cycle, 1 GHz ss | 47 to 53 % (divide by 2), 30.3 to 36.3 % (divide by 3) | binding | 51.46 % | 51.86 % | 50.81 % | 50.73 % / 33.78 % |
| clock slew, tt and ss | divides with a CLK slew equal to the Liberty max_transition (864.976 ps for tspc_div2_x1, 1297.46 ps for the static cells, 384.434 ps for tspc_div23_x1) | binding | divides | divides | divides | divides / divides |
| lowest rate, tt and ss | divides at 25 MHz | binding (dynamic cells) | divides | no row | no row | divides / divides |
| static hold, tt and ss | Q moves less than 10 % of VDD | binding (static cells) | no row | 0.0046 % (tt), 0.0183 % (ss) | 0.0030 % (tt), 0.0137 % (ss) | no row |
| hold sequence, tt and ss | exact | binding (static cells) | no row | exact | exact | no row |
| area | at most 26 um2 | stretch (x1 divide-by-2 cells) | 27.39 um2 as signoff reads it (the GDS bounding box), 21.77 um2 at the cell outline | 50.57 um2 (bounding box), 41.73 um2 (outline) | 50.57 um2 (bounding box), 41.73 um2 (outline) | no row |

The static cells are below both toggle-rate targets, so `lintel::fmax` and `lintel::report` list them. They were expected to be: the kit's own master-slave flip-flop reaches 3.28 and 1.98 GHz on the same bench (design review, row R1).

tspc_div2_x1 was resized twice: for its duty cycle and rate before the judge took its windows from Q's crossings (commit dfc8449), and MN3 to 0.83 um with the redraw for pin access (above). Before the resize it divided up to 4.24 GHz (tt) and 2.62 GHz (ss) on the earlier judge. The netlist-level sweeps made then (scratch decks outside the project, not kept) found the 0.69 fF wiring term between QN and Y, which run side by side on Metal1 tracks B, C and D, to be the largest single wiring term; moving Y to Metal2 would cut it, but the cells now keep Metal2 out where Metal1 or poly can carry a net. The redraw for pin access brought it to 0.60 fF.

c2mos_div2_x1 was resized once after its first layout (22 sites, clock inverters 0.72 / 0.51 um, feedback stacks 0.30 um, output PMOS 1.12 um), which divided between 2.81 and 2.92 GHz (tt) and between 1.70 and 1.77 GHz (ss) with a duty cycle of 46.43 % (tt) and 46.67 % (ss), below the 47 % row, because the Q-rise path passes one more clock inverter. Sweeps of that extracted netlist (widths and diffusion scaled, wiring kept) led to the sizes of the Cells section: a wider first clock inverter, minimum-width feedback, a second clock inverter 1.5 times wider and a 1.44 um output PMOS. A first clock inverter twice as wide reached 3.16 GHz at tt and nothing more at ss, and was not kept, because it doubles the CLK load. tgms_div2_x1 was resized once after its first extraction, whose duty cycle was 47.19 % (tt) and 47.40 % (ss). Of three mixes of a wider output PMOS, a narrower slave-gate PMOS and wider inverter NMOS, one reached 49.7 % and 49.5 % but no longer divided at 3.2 GHz (tt) and 1.95 GHz (ss), and the kept one gives the figures above. Both sizings were done with `signoff sim` runs and scratch decks outside the project, which were not kept.

Table 4. Liberty figures, written by `make char` on 2026-12-24 after the redraw for pin access (build/lib/, committed in lib/), at the first point of each cell's CLK slew axis (34.6 ps for tspc_div2_x1, 51.9 ps for the static cells) and 5 fF

| Figure | tspc tt | tspc ss | c2mos tt | c2mos ss | tgms tt | tgms ss |
|---|---|---|---|---|---|---|
| Clk-Q, Q rising (ps) | 111.1 | 172.1 | 193.5 | 303.6 | 187.9 | 298.3 |
| Clk-Q, Q falling (ps) | 125.1 | 194.0 | 223.3 | 347.6 | 205.1 | 320.4 |
| Q transition rising / falling (ps) | 40.4 / 21.8 | 63.8 / 34.6 | 39.8 / 53.1 | 63.3 / 84.9 | 42.0 / 53.0 | 68.1 / 85.3 |
| CLK capacitance (fF) | 5.01 | 4.82 | 3.23 | 3.12 | 2.60 | 2.53 |
| CLK max_transition (ps) | 865.0 | 865.0 | 1297.5 | 1297.5 | 1297.5 | 1297.5 |
| CLK minimum pulse width high / low (ps) | 90.7 / 55.7 | 130.3 / 73.6 | 139.8 / 119.9 | 218.4 / 179.6 | 134.0 / 101.4 | 209.4 / 145.7 |
| internal energy per Q rise / Q fall / CLK fall (fJ) | 6.4 / 13.5 / 8.2 | 5.2 / 11.1 / 6.6 | 21.5 / 24.2 / 25.7 | 17.4 / 19.6 / 20.8 | 26.3 / 25.4 / 21.1 | 21.2 / 20.6 / 17.1 |
| leakage, CLK low, Q low / Q high (nW) | 268.6 / 268.7 | 2.27 / 2.27 | 0.385 / 0.341 | 2.13 / 1.67 | 0.430 / 0.365 | 2.41 / 1.93 |
| leakage, CLK high, Q low / Q high (nW) | 12322 / 12322 | 5095 / 5095 | 0.348 / 0.288 | 1.91 / 1.61 | 0.395 / 0.362 | 2.30 / 2.08 |

The Liberty's Clk-Q differs from the rate bench's because the Liberty drives CLK with an ideal ramp and loads Q with 5 fF, where the rate bench drives CLK through `sg13g2_buf_4` and loads Q with one inverter. The static cells leak about a thousandth of what tspc_div2_x1 leaks, whose settled nodes draw a cross current (section Characterisation).

Table 4b. Liberty figures of tspc_div23_x1 after its resize, written by `make char` on 2026-12-24, at the first point of its CLK slew axis (15.4 ps) and 5 fF; the CLK to Q figures are the slower of the two MC levels, and the MC setup and hold are given at the middle point of their tables (CLK and MC slews of 103.8 ps)

| Figure | tt | ss |
|---|---|---|
| Clk-Q, Q rising / falling (ps) | 91.0 / 95.5 | 142.1 / 148.4 |
| Q transition rising / falling (ps) | 43.6 / 20.9 | 67.6 / 33.1 |
| CLK capacitance (fF) | 12.24 | 11.96 |
| CLK and MC max_transition (ps) | 384.4 | 384.4 |
| CLK minimum pulse width high / low (ps) | 53.4 / 41.5 | 82.3 / 64.9 |
| internal energy per Q rise / Q fall / CLK fall (fJ) | 12.3 / 20.5 / 18.7 | 9.9 / 16.6 / 14.9 |
| MC capacitance (fF) | 2.52 | 2.40 |
| MC setup, MC rising / falling (ps) | 14.4 / 122.5 | 23.8 / 164.4 |
| MC hold, MC rising / falling (ps) | 11.9 / -117.5 | 14.4 / -157.5 |
| leakage, CLK low, MC low or high (nW) | 157.6 | 3.66 to 3.75 |
| leakage, CLK high, MC low / MC high (nW) | 18280 / 53550 | 7692 / 21970 |

A falling MC must fall at least 122.5 ps before the CLK edge (tt) to load 0 into B, because B's first stage must then pull XB up through MPB3 and MPB2 in series, and one that falls less than 117.5 ps before the edge still leaves 1 in B. A rising MC only has to turn on MNB2, so its setup is about 14 ps and its hold about 12 ps, and the window between them, in which B settles at mid-rail or late, is about 26 ps wide. With the slowest CLK and MC edges (384.4 ps) a rising MC needs 10.0 ps of setup at tt and 29.4 ps at ss, and a falling MC 215.0 and 311.3 ps. Like tspc_div2_x1, the cell draws a cross current with CLK stopped high.

The minimum low pulse of tspc_div23_x1 is set by MC high at every slew (41.5, 101.4 and 156.2 ps at tt, against 38.7, 97.2 and 137.8 ps with MC low), because with MC high B's first stage must pull XB up through MPB3 and MPB1 in series while CLK is low, and the minimum high pulse by MC low (53.4, 115.0 and 179.6 ps at tt). The low-pulse table of tspc_div2_x1 is not monotonic in slew (55.7, 130.3 and 89.4 ps at tt, 73.6, 192.6 and 265.4 ps at ss), which was not traced further. The runs with 12 short low phases in a row set 5 of the 6 low-pulse points of tspc_div23_x1 and 3 of the 6 of tspc_div2_x1, up to 8.7 % over one short pulse (143.7 to 156.2 ps, tspc_div23_x1 at tt and 384.4 ps, runs tspc_div23_x1-tt-pulse_low-mc1-edgeE-count12-slew384.434-widthW); no high-pulse point and no point of the static cells moved (`make char` on 2026-12-24).

The slew search runs up to 12 steps, to 2594.9 ps (`make char`, runs CELL-CORNER-slew-slewS). tspc_div2_x1 divides at 1730.0 ps and fails at 2594.9 ps at both corners: 16 Q rises, 15 off their time, at tt, and Q 13.8 % of VDD from its rail at ss. Its CLK max_transition is half of 1730.0 ps. c2mos_div2_x1 and tgms_div2_x1 divide at every step at both corners, which is the end of the search, so each takes 2594.9 ps as its slowest slew (design review V3), and its max_transition is half of that. `lintel::slews` (`make study`) runs sg13g2_dfrbp_1 on the same bench (bench/slew_sg13g2_dfrbp_1.sp), and it also divides at every step at tt and ss (runs sg13g2_dfrbp_1-CORNER-slew-slew2594.93); the kit's own Liberty gives its CLK a max_transition of 2.5 ns. Design review R7's failure at 1.26 ns did not occur: every cell divides at 1730.0 ps.

Table 5. Cost of `bash .ci/run` (CI=true, empty HOME) on a clean clone of commit f185fa8, held to 2 cores with `taskset -c 0-1` (2026-12-24)

| Stage | Wall (s) | Core-seconds | ngspice runs |
|---|---|---|---|
| build | 12.6 | 12.7 | 0 |
| access | 20.0 | 26.8 | 0 |
| characterise | 2464.3 | 4062.0 | 2165 |
| signoff | 236.7 | 434.0 | 0 (signoff's own runs are not counted) |
| study | 341.9 | 582.8 | 231 |
| tests | 205.6 | 283.7 | 100 |
| whole run | 3287 | | |

The machine of table 5 ran the unchanged stages 1.5 to 2.3 times slower than the one that measured commit 28cdc02 on 2026-12-23 (build 5.5 s, access 8.8 s, signoff 143.1 s, study 224.2 s, whole run 1068 s), and the same machine took 341.5 s for signoff and 466.5 s for the study on commit 1750d60 a few hours earlier, so its figures vary by about a third between runs. tspc_div23_x1 takes about 1390 of the 2165 characterisation runs: 717 MC setup and hold runs (4 tables of 9 points at each corner, with 18 reference and 2 capacitance runs), 501 pulse runs, 160 of them with 12 short phases in a row, 110 arc runs and 48 slew runs. The divide-by-2 cells take about 780, 550 of them pulse runs (110 with 12 short phases). The constraint runs resolve BN with steps of at most 3.95 ps over up to 11.5 ns, a single-pulse run simulates up to five clock cycles and a run with 12 short phases up to 16 at the same step, so these benches take most of the stage's core-seconds. Against commit 1750d60 (characterise 1903.9 s, 3281.7 core-seconds and 1901 runs on the same machine), the pulse search with its runs of 12 short phases added 264 runs, 780 core-seconds and 560 s of wall time.

With the step limits of the section "Characterisation", characterisation of the three divide-by-2 cells alone took 514.1 core-seconds for 549 runs on commit 73ecc24, 0.94 s a run, where the 0.9731 ps limit took 1954.3 core-seconds for 492 runs (3.97 s a run) on commit ff6b71a, with 8 slew steps. The 12-step slew search adds 24 slew runs and moves the axis end, which lengthens the arc and pulse runs at the slowest slews. The study runs sg13g2_dfrbp_1 on the slew bench too (26 runs), and its rate runs cost less, because the rate bench steps a fiftieth of the period below 500 MHz where it stepped a 257th. The access stage runs one OpenROAD process a cell, about 3 core-seconds each with the plain LEF. The whole run of table 5, package installation included, took 54.8 minutes of the 60 that CI allows on 2 cores (17.8 minutes on commit 28cdc02 on the faster machine).

## Tools

The flow needs xschem, Magic, ngspice 45, OpenROAD and the kit under `$PDK_ROOT/ihp-sg13g2`, the flow scripts' platform under `$FLOW_HOME/platforms/ihp-sg13g2` (for its LEF and tracks), plus tclsh with tcllib and GNU make. The kit's .spiceinit reads PDK, which names another kit on this machine, so lintel runs ngspice with PDK=ihp-sg13g2. Sign-off is the machine's `signoff` command, which the project needs and never wraps or edits. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which also holds every cell, bench, fault, corner and block that is not built yet. The configuration's three faults each apply a deliberate test bug from tests/faults/ to a copy of the project: `clk_d_swap` swaps CLK and D in tspc_div2_x1 and must fail the logic check, `tgms_feedback_cut` removes an inverter of the slave feedback of tgms_div2_x1 and must fail its static-hold row, and `div23_mc_sense` puts an inverter on MC inside tspc_div23_x1, so that it divides by 3 with MC low, and must fail the logic check. `signoff run` on 2026-12-23 caught all three (faults, 3 of 3 items).

On a fresh machine, from the project's root:

```
apt-get update && apt-get install -y tcl tcllib make
make test
```

`bash .ci/run` does the same, as CI runs it.

## Make targets

| Target | What it does |
|---|---|
| `make` | builds and characterises every cell into build/ and prints the report |
| `make cells` | schematic netlist, layout, GDS, LEF and extracted netlist of every cell |
| `make access` | OpenROAD pin access on every cell's LEF in R0 and MX at 7 site offsets (section "Pin access") |
| `make char` | characterises every cell at tt and ss and writes Liberty and Verilog into build/ |
| `make study` | `lintel::fmax` on every cell (a 2/3 cell at each MC level) beside `sg13g2_dfrbp_1`, `lintel::fmin`, and `lintel::slews`, which runs `sg13g2_dfrbp_1` on the slew bench beside our cells |
| `make views` | copies build/lef, build/lib and build/verilog into lef/, lib/ and verilog/, the committed views |
| `make test` | builds, checks pin access, characterises, signs off with `signoff run signoff/lintel.toml`, runs the study, runs the tests and prints the report with signoff/pending; each stage prints its wall time, core-seconds and ngspice run count |
| `make clean` | removes build/ |

`make test` never copies views, because the `rebuilt` check compares lef/, lib/ and verilog/ with build/. After a change to a cell or a bench, run `make` and `make views` and commit the three folders.

In Tcl, with `TCLLIBPATH` set to tcl/:

```
% package require lintel
% lintel::build tspc_div2_x1
% lintel::report
```

`lintel::build CELL` (or `all`) writes the schematic netlist, the Magic layout, GDS and LEF, and the netlist that `signoff extract` writes, which is the one every simulation uses. `lintel::char -cells {CELL ...} -corners {tt ss}` characterises, building first any cell whose netlist is missing or older than its sources, and `lintel::views` writes the Liberty and Verilog.

Every command that takes cell names (`lintel::build`, `char`, `views`, `access`, `fmax`, `fmin` and `slews`) checks them before it runs anything. A name that is neither drawn (cells/NAME/ with NAME.sch and NAME.tcl) nor planned (a `plan:cell-NAME` row of signoff/pending) stops the command with an error that lists the drawn and the planned cells, so a typo never ends in an empty table. A planned cell gets a line saying it is not drawn yet and is left out while the other cells run, and a name given twice runs once.

The tests (tests/all.tcl) end on a line "N passed, N failed". A test that fails and stays in is a listed miss: a row `test:NAME` in signoff/pending. It runs and its failure is printed, with a line naming the listed misses, but it is not counted as failed; a listed test that passes or does not run is counted as failed, because its row must then go (tests/runner.test). Besides the package's own cases, tests/crosscheck.test holds the figures that `signoff` does not simulate again against figures found another way: the CLK capacitance against a hand calculation from the gates and wiring on CLK; the leakage, the energies and division at max_transition against plain decks in tests/cases/; the tt fmax against a plain deck (tests/cases/rate_plain.sp) whose written Q is judged by its period from the first and last rise over 40 input periods and by its extremes, which must divide at 0.97 times the fmax and at 5.23275 GHz and fail at 1.03 times the fmax (it does not fail there, a listed miss); and the duty cycle against 50 % + (fall - rise) / (2 T) from the measured Clk-Q edges. tests/fmax.test runs the rate bench's judge and its Clk-Q and duty measures on ideal dividers made of ngspice's digital models (tests/cases/fake_dividers.spice) and on Q waves of set shape (tests/cases/judge_shaped.sp): Q edges that cross 1 ps before the input edges, rises a little inside and past a quarter period off their time, Q and CLK levels just inside and past 10 % of a rail, a Q that sags to 70 % of VDD before its fall, 7 and 9 rises, division by 3 and 4 on a divide-by-2 bench, a Q stopped at mid-rail, and a missing net and a garbled ratio, which fail with their names. tests/hold.test runs the hold judge on ideal dividers whose Q floats in one clock phase and settles towards 30 % or 70 % of VDD, and holds the move to its hand figure (9 % and 11 %, within 0.1 %); it also shows that tspc_div2_x1 loses its state on the hold bench, that the kit's sg13g2_dfrbp_1 keeps it, and that the Q edges of both static cells land at least 100 ps from the hold judge's samples at tt and ss. tests/crosscheck.test also refuses a static cell's leakage operating point that lands in the wrong state, holds the divide-by-3 duty cycle of tspc_div23_x1 to 33.3 % + (fall - rise) / (3 T), and checks its MC setup and hold with a plain deck (tests/cases/mc_constraint_plain.sp) that has its own sources and a longer clock period and reads B on BN against VDD/2: at the first point of the tables for a falling MC (about 61 ps of setup and -58 ps of hold at tt), MC moving 5 ps inside a figure must land on the right side and 15 ps outside it on the other, and at the slowest point of the rising-MC setup table (both slews 384.434 ps, tt) an MC that rises 15.6 ps after CLK must leave B at 0 and the table must ask for an earlier MC. A plain deck (tests/cases/pulse_low_plain.sp) with one short low pulse before the third rise is judged by Q's least and greatest values over each low phase after a rise: at tt, a 39.6 ps pulse out of state 01 with MC high at 15.4 ps slew must miscount tspc_div23_x1, a 125.9 ps pulse from Q low at 233.5 ps slew must leave Q of tspc_div2_x1 off its rail, and the Liberty's minimum low pulse must be wider than each. A second plain deck (tests/cases/pulse_train_plain.sp) draws 12 short low phases in a row and is judged by the CLK rises after which Q crosses VDD/2 upwards, both read from its written waves: with MC high at tt and a CLK slew of 384.4 ps, 150.9 ps phases from state 10 must miscount tspc_div23_x1 and its minimum low pulse must be wider, and phases of 1.05 times that pulse from each of the three states must leave Q rising after CLK rises 1, 4, 7, 10, 13 and 16. tests/div23.test starts the extracted tspc_div23_x1 from each of its four states at both MC levels, at tt and ss, and requires the sequence that a small model of the rule gives from the third edge on, and it steps MC from 0 to 1 and from 1 to 0 while the cell runs and requires the new ratio within two output periods; its judging code has cases of its own on made-up levels and rise times. signoff does not simulate the MC setup and hold itself (no input sequence of its own reaches state 10), which its report notes.
