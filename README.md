# lintel

lintel is a library of clock-divider cells for IHP SG13G2 and a Tcl package (`package require lintel`) that builds, signs off and compares them. Each cell is drawn by its own Magic Tcl script on the kit's standard-cell grid, so it abuts the kit's cells and can be placed in an OpenROAD block.

## Cells

| Cell | Topology | Ports | Size |
|---|---|---|---|
| tspc_div2_x1 | positive edge-triggered TSPC flip-flop with QN fed back to D ("Latches and Flip-Flops", section "Master-Slave TSPC Flip-flops", (a)) | CLK, Q, VDD, VSS | 12 sites, 5.76 x 3.78 um |

Q toggles on every rising CLK. It is driven by a two-finger inverter (Wn 1.42 um, Wp 1.12 um), so a load never reaches the storage node QN. Every device is `sg13_lv_nmos` or `sg13_lv_pmos` with L = 0.13 um. The schematic (cells/tspc_div2_x1/) keeps the flip-flop core `tspc_dff` with D exposed, and the cell is its wrapper with QN tied to D.

| Stage | Devices (W in um) |
|---|---|
| clocked p-latch, D to X | MP1 0.84 (D), MP2 0.84 (CLK), MN1 0.5 (D) |
| precharged n-stage, X to Y | MP3 0.84 (CLK), MN2 0.72 (X), MN3 0.72 (CLK) |
| n-latch, Y to QN | MP4 1.12 (Y), MN4 0.74 (CLK), MN5 0.6 (Y) |
| output inverter, QN to Q | MP5 2 x 0.56, MN6 2 x 0.71 |

The stage-2 stack, MP4 and MN4 are wider than the first cut (every NMOS 0.5 um, every PMOS 0.84 um, inverter 2 x 0.5 and 2 x 0.84), because the Q-fall path (CLK, Y falls, QN rises, Q falls) has one stage more than the Q-rise path and put the duty cycle at 53.9 % at 2 GHz (tt), past the specification's 53 %. The resized cell keeps its 12 sites. Sizes that need taller diffusion than the 3.78 um row allows were tried only at netlist level (see Results).

The pins CLK and Q are on Metal1, and Q sits on the Metal2 track at x = 0.96 um. Internal wiring is Metal1 except one short vertical Metal2 jumper on net X at x = 3.51 um, which the LEF lists as an obstruction.

## Characterisation

`lintel::char` simulates each cell with ngspice on the netlist that `signoff extract` writes, at the corners of the specification, tt (1.20 V, 25 C) and ss (1.08 V, 125 C), which it reads from signoff/lintel.limits.toml, and `lintel::views` turns the results into build/lib/lintel_tt_1p20V_25C.lib, build/lib/lintel_ss_1p08V_125C.lib and build/verilog/CELL.v. The benches are plain decks under bench/. Each run gets a folder of its own under build/runs/ with the deck, its include files and ngspice.log, so any point can be rerun with `ngspice -b` inside that folder (PDK=ihp-sg13g2). Runs are spread over as many ngspice processes as there are cores, one thread each, and every search is limited by a count of steps.

The CLK input is a straight ramp whose 20 to 80 % time is the Liberty slew, and delays are taken at 50 %, as in the kit's own Liberty. The cell powers up with Q low (net QN high), which Liberty and Verilog take as state 0. The benches take these nets from the cell's start key in signoff/lintel.toml, which `signoff` reads too.

| Bench | What it gives |
|---|---|
| bench/slew_CELL.sp with bench/slew.inc | whether the cell divides with a slow CLK edge on its pin; the search starts at 20 ps and lengthens by 1.5 times, at most 8 steps |
| bench/arc.sp | Clk-Q delay and Q transition for both Q edges, internal energy of each Q edge and of the falling CLK edge, and CLK charge over swing, at one slew and load |
| bench/pulse_high.sp, bench/pulse_low.sp | whether a short high or low CLK pulse still toggles Q; widths step by 1.25 times until a pass and a fail bracket the edge (at most 6 steps), then 4 bisections |
| bench/leakage.sp | supply power at the operating point with CLK stopped low and high |

The CLK slew axis ends at half the slowest slew that divided, and the same end is used at both corners. The Q load axis runs from 1 to 100 fF. A point is added to the slew axis where the delay bends sharply (none was needed for tspc_div2_x1). Pulse-width tables have three CLK slews, and each search starts from its neighbour's result.

The TSPC cell holds its state only while the clock runs. With CLK stopped, its floating nodes settle, so the leakage in the Liberty is that of the settled operating point. With CLK stopped low the cell ends with Q low. With CLK stopped high it ends with Q high and the precharged node Y at about 0.66 V (tt, printed from the operating point of build/runs/tspc_div2_x1-tt-leakage-q1 after the resize), which half opens both transistors of the third stage and draws a cross current. Table 4 gives both values.

## Rate benches

The rate bench is the circuit the specification judges a divider in. An ideal 20 ps ramp drives `sg13g2_buf_4`, the buffer drives CLK, and one `sg13g2_inv_1` loads Q. The input runs at `rate_ghz` for 4 settling periods, and then Q is sampled just before each input edge over 8 output periods. The cell divides when every sample lies within 10 % of a rail, the samples repeat every two input periods (so a divide-by-4 fails), Q rises exactly 8 times, and CLK swings to within 10 % of both rails. When it divides, the bench also gives Clk-Q rise and fall (CLK 50 % to Q 50 %) and the duty cycle of Q, averaged over the 8 output periods.

Each cell has its own small decks, bench/rate_CELL.sp and bench/slew_CELL.sp, which place the cell by name and include the shared body (bench/rate.inc or bench/slew.inc, with the division judge in bench/divides.inc). The same decks serve `signoff`, which runs them for the specification rows, and lintel, which runs them in its own run folders with the same corner, parameters and extracted netlists. The kit's `sg13g2_dfrbp_1` runs on bench/rate_sg13g2_dfrbp_1.sp with Q_N tied to D and RESET_B high.

| Command | What it does |
|---|---|
| `lintel::fmax -cells {...} -corners {tt ss}` | highest rate that divides, for each cell and for `sg13g2_dfrbp_1` beside it, plus Clk-Q and duty at the Clk-Q rate of the duty rows (2 GHz at tt, 1 GHz at ss); it prints the cells below the toggle-rate target and marks a figure that the driver limits |
| `lintel::fmin -cells {...} -corners {tt ss}` | lowest rate that divides, for cells with a lowest-rate row (the dynamic ones) |

The fmax search starts at the cell's floor rate at the corner, taken from its binding row (4.0 GHz at tt and 2.4 GHz at ss for tspc_div2_x1), or at 2 GHz for a cell with no floor row. A start that does not divide is halved, at most 3 times. The rate then steps up by 5 % until the first failure, at most 20 steps, and the last step is bisected 3 times. The search never bisects a wide bracket, because a failing divider can divide by 4 and still toggle at a higher rate. The fmin search goes down by decades from 100 MHz, at most 6, and bisects the last decade twice. A search that reaches a step limit gives no figure, only its reason. Every setting is in spec/char.tcl, and results are kept in build/char/ with the run folder of each figure.

The rate decks integrate with Gear's method, because the trapezoidal rule stopped on the floating nodes of tspc_div2_x1 at 31.6 kHz (ss) with "timestep too small".

## Results

Table 1. Area

| Figure | tspc_div2_x1 | sg13g2_dfrbp_1 | Source |
|---|---|---|---|
| area (um2) | 21.773 | 52.62 | tspc_div2_x1: figure `tspc_div2_x1.area_um2` of the lvs check in `signoff run signoff/lintel.toml` (2026-12-22); sg13g2_dfrbp_1: SIZE 13.92 BY 3.78 in the kit's sg13g2_stdcell.lef |

Table 2. Rate bench, from `make study` on 2026-12-22 (`lintel::fmax`, results in build/char/)

| Figure | tspc_div2_x1 tt | tspc_div2_x1 ss | sg13g2_dfrbp_1 tt | sg13g2_dfrbp_1 ss |
|---|---|---|---|---|
| fmax (GHz) | 5.11 | 3.20 | 3.28 | 1.98 |
| run of the last rate that divided | tspc_div2_x1-tt-rate-5.10513GHz | tspc_div2_x1-ss-rate-3.19709GHz | sg13g2_dfrbp_1-tt-rate-3.27815GHz | sg13g2_dfrbp_1-ss-rate-1.97993GHz |
| Clk-Q rise / fall (ps) at 2 GHz (tt) or 1 GHz (ss) | 95.6 / 114.2 | 155.6 / 185.7 | 165.5 / 165.3 | 265.2 / 269.6 |
| duty cycle of Q (%), same point | 51.87 | 51.51 | 49.99 | 50.22 |
| run of the Clk-Q point | tspc_div2_x1-tt-rate-2GHz | tspc_div2_x1-ss-rate-1GHz | sg13g2_dfrbp_1-tt-rate-2GHz | sg13g2_dfrbp_1-ss-rate-1GHz |

No fmax in table 2 is driver-limited. The buffer itself stops swinging to within 10 % of the rails between 8.7 and 12 GHz (an ideal divider on the rate bench, tests/fmax.test). The lowest rate at which tspc_div2_x1 divides is 10 kHz at tt and 100 kHz at ss (`lintel::fmin`, runs tspc_div2_x1-tt-rate-1e-05GHz and tspc_div2_x1-ss-rate-0.0001GHz), far below the 25 MHz row.

Table 3. Specification rows of tspc_div2_x1, as `signoff run signoff/lintel.toml` judged them on 2026-12-22

| Row | Limit | Kind | Measured |
|---|---|---|---|
| floor rate, tt | divides at 4.0 GHz | binding | divides |
| floor rate, ss | divides at 2.4 GHz | binding | divides |
| toggle-rate target, tt | divides at 6.0 GHz | stretch | does not divide (fmax 5.11 GHz) |
| toggle-rate target, ss | divides at 3.5 GHz | stretch | does not divide (fmax 3.20 GHz) |
| duty cycle, 2 GHz tt | 47 to 53 % | binding | 51.87 % |
| duty cycle, 1 GHz ss | 47 to 53 % | binding | 51.51 % |
| clock slew, tt and ss | divides with a 256.289 ps CLK slew (the Liberty max_transition) | binding | divides |
| lowest rate, tt and ss | divides at 25 MHz | binding | divides |
| area | at most 26 um2 | stretch | 27.39 um2 as signoff reads it (the GDS bounding box), 21.77 um2 at the cell outline |

tspc_div2_x1 is below both toggle-rate targets, so `lintel::fmax` and `lintel::report` list it. Before the resize it divided up to 4.24 GHz (tt) and 2.62 GHz (ss). Netlist-level sweeps of the old extracted netlist (scratch decks outside the project, not kept), with its wiring capacitors kept and diffusion areas scaled with width, reached 5.40 GHz (tt) and 3.43 GHz (ss) with a stage-2 stack 0.9 to 1.2 um wide, which a 3.78 um row cannot hold in one finger, and 6.2 GHz (tt) and 3.95 GHz (ss) with every wiring capacitor removed. The largest single wiring term is the 0.69 fF between QN and Y, which run side by side on Metal1 tracks B, C and D. With that term cut to 0.25 fF the same sweeps reached 5.46 GHz (tt) and 3.47 GHz (ss). Moving Y to Metal2 would cut it, but it needs the QN wiring redrawn and was not built.

Table 4. tspc_div2_x1 from its Liberty files, written by `make char` on 2026-12-22 (build/lib/, committed in lib/)

| Figure | tt | ss |
|---|---|---|
| Clk-Q, Q rising (ps), CLK slew 30.8 ps, load 5 fF | 109.4 | 170.1 |
| Clk-Q, Q falling (ps), same point | 123.7 | 192.3 |
| Q transition rising / falling (ps), same point | 39.8 / 21.6 | 63.0 / 34.4 |
| CLK capacitance (fF) | 5.25 | 5.05 |
| CLK max_transition (ps) | 256.3 | 256.3 |
| CLK minimum pulse width high / low (ps), CLK slew 10.3 ps | 67.7 / 33.2 | 107.2 / 53.4 |
| internal energy per Q rise / Q fall / CLK fall (fJ), same point as Clk-Q | 6.3 / 14.0 / 8.8 | 5.2 / 11.5 / 7.1 |
| leakage, CLK stopped low (nW) | 269 | 2.3 |
| leakage, CLK stopped high (uW) | 12.3 | 5.10 |

The Liberty's Clk-Q differs from the rate bench's because the Liberty drives CLK with an ideal ramp and loads Q with 5 fF, where the rate bench drives CLK through `sg13g2_buf_4` and loads Q with one inverter.

The slew search found no slow edge that stops the cell: it divides at every step up to 512.6 ps at both corners, where the search ends after 8 steps. The axis therefore ends at half of 512.6 ps, a slew at which the cell is known to divide, and the slowest slew stays an open row (plan:bench-slew).

Table 5. Cost of `bash .ci/run` on a clean clone of commit 6f8872f, on an 8-core machine (2026-12-22)

| Stage | Wall (s) | Core-seconds | ngspice runs |
|---|---|---|---|
| build | 1.8 | 2.5 | 0 |
| characterise | 143.2 | 289.6 | 165 |
| signoff | 14.7 | 64.3 | 0 (signoff's own runs are not counted) |
| study | 132.6 | 239.7 | 72 |
| tests | 40.1 | 55.6 | 26 |
| whole run | 335 | | |

The study stage's searches run one after another within each cell and corner, so it uses 4 of the 8 cores. On a 2-core machine the core-seconds above come to about 6 minutes, plus the sign-off's own simulations.

## Tools

The flow needs xschem, Magic, ngspice 45 and the kit under `$PDK_ROOT/ihp-sg13g2`, plus tclsh with tcllib and GNU make. The kit's .spiceinit reads PDK, which names another kit on this machine, so lintel runs ngspice with PDK=ihp-sg13g2. Sign-off is the machine's `signoff` command, which the project needs and never wraps or edits. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which also holds every cell, bench, fault, corner and block that is not built yet.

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
| `make char` | characterises every cell at tt and ss and writes Liberty and Verilog into build/ |
| `make study` | `lintel::fmax` on the divide-by-2 cells beside `sg13g2_dfrbp_1`, and `lintel::fmin` |
| `make views` | copies build/lef, build/lib and build/verilog into lef/, lib/ and verilog/, the committed views |
| `make test` | builds, characterises, signs off with `signoff run signoff/lintel.toml`, runs the study, runs the tests and prints the report with signoff/pending; each stage prints its wall time, core-seconds and ngspice run count |
| `make clean` | removes build/ |

`make test` never copies views, because the `rebuilt` check compares lef/, lib/ and verilog/ with build/. After a change to a cell or a bench, run `make` and `make views` and commit the three folders.

In Tcl, with `TCLLIBPATH` set to tcl/:

```
% package require lintel
% lintel::build tspc_div2_x1
% lintel::report
```

`lintel::build CELL` (or `all`) writes the schematic netlist, the Magic layout, GDS and LEF, and the netlist that `signoff extract` writes, which is the one every simulation uses. `lintel::char -cells {CELL ...} -corners {tt ss}` characterises, building first any cell whose netlist is missing or older than its sources, and `lintel::views` writes the Liberty and Verilog.

The tests (tests/all.tcl) end on a line "N passed, N failed". Besides the package's own cases, tests/crosscheck.test holds the figures that `signoff` does not simulate again against figures found another way: the CLK capacitance against a hand calculation from the gates and wiring on CLK; the leakage, the energies and division at max_transition against plain decks in tests/cases/; the tt fmax against a plain deck (tests/cases/rate_plain.sp) that must divide at 0.97 times it and fail at 1.03 times; and the duty cycle against 50 % + (fall - rise) / (2 T) from the measured Clk-Q edges. tests/fmax.test runs the rate bench's judge and its Clk-Q and duty measures on ideal dividers made of ngspice's digital models (tests/cases/fake_dividers.spice), a divide-by-4 and Q or CLK levels just inside and just past 10 % of a rail among them.
