# lintel

lintel is a library of clock-divider cells for IHP SG13G2 and a Tcl package (`package require lintel`) that builds, signs off and compares them. Each cell is drawn by its own Magic Tcl script on the kit's standard-cell grid, so it abuts the kit's cells and can be placed in an OpenROAD block.

## Cells

| Cell | Topology | Ports | Size |
|---|---|---|---|
| tspc_div2_x1 | positive edge-triggered TSPC flip-flop with QN fed back to D ("Latches and Flip-Flops", section "Master-Slave TSPC Flip-flops", (a)) | CLK, Q, VDD, VSS | 12 sites, 5.76 x 3.78 um |

Q toggles on every rising CLK. It is driven by a two-finger inverter (Wn 1.0 um, Wp 1.68 um), so a load never reaches the storage node QN. Every device is `sg13_lv_nmos` or `sg13_lv_pmos` with L = 0.13 um, NMOS 0.5 um and PMOS 0.84 um wide. The schematic (cells/tspc_div2_x1/) keeps the flip-flop core `tspc_dff` with D exposed, and the cell is its wrapper with QN tied to D.

The pins CLK and Q are on Metal1, and Q sits on the Metal2 track at x = 0.96 um. Internal wiring is Metal1 except one short vertical Metal2 jumper on net X at x = 3.51 um, which the LEF lists as an obstruction.

## Characterisation

`lintel::char` simulates each cell with ngspice on the netlist that `signoff extract` writes, at the corners of the specification, tt (1.20 V, 25 C) and ss (1.08 V, 125 C), which it reads from signoff/lintel.limits.toml, and `lintel::views` turns the results into build/lib/lintel_tt_1p20V_25C.lib, build/lib/lintel_ss_1p08V_125C.lib and build/verilog/CELL.v. The benches are plain decks under bench/. Each run gets a folder of its own under build/runs/ with the deck, its include files and ngspice.log, so any point can be rerun with `ngspice -b` inside that folder (PDK=ihp-sg13g2). Runs are spread over as many ngspice processes as there are cores, one thread each, and every search is limited by a count of steps.

The CLK input is a straight ramp whose 20 to 80 % time is the Liberty slew, and delays are taken at 50 %, as in the kit's own Liberty. The cell powers up with Q low (net QN high), which Liberty and Verilog take as state 0. The benches take these nets from the cell's start key in signoff/lintel.toml, which `signoff` reads too.

| Bench | What it gives |
|---|---|
| bench/slew.sp | whether the cell divides with a slow CLK edge, Q sampled before 17 rising edges after 4 settling cycles; the search starts at 20 ps and lengthens by 1.5 times, at most 8 steps |
| bench/arc.sp | Clk-Q delay and Q transition for both Q edges, internal energy of each Q edge and of the falling CLK edge, and CLK charge over swing, at one slew and load |
| bench/pulse_high.sp, bench/pulse_low.sp | whether a short high or low CLK pulse still toggles Q; widths step by 1.25 times until a pass and a fail bracket the edge (at most 6 steps), then 4 bisections |
| bench/leakage.sp | supply power at the operating point with CLK stopped low and high |

The CLK slew axis ends at half the slowest slew that divided, and the same end is used at both corners. The Q load axis runs from 1 to 100 fF. A point is added to the slew axis where the delay bends sharply (none was needed for tspc_div2_x1). Pulse-width tables have three CLK slews, and each search starts from its neighbour's result.

The TSPC cell holds its state only while the clock runs. With CLK stopped, its floating nodes settle, so the leakage in the Liberty is that of the settled operating point. With CLK stopped low the cell ends with Q low. With CLK stopped high it ends with Q high and the precharged node Y at about 0.66 V (tt, operating point of build/runs/tspc_div2_x1-tt-leakage-q1), which half opens both transistors of the third stage and draws a cross current. Table 2 gives both values.

## Results

Table 1. Area

| Figure | tspc_div2_x1 | sg13g2_dfrbp_1 | Source |
|---|---|---|---|
| area (um2) | 21.773 | 52.62 | tspc_div2_x1: figure `tspc_div2_x1.area_um2` of the lvs check in `signoff run signoff/lintel.toml`, stage signoff of `make test` (2026-12-22); sg13g2_dfrbp_1: SIZE 13.92 BY 3.78 in the kit's sg13g2_stdcell.lef |

Table 2. tspc_div2_x1 from its Liberty files, written by the characterise stage of `make test` on 2026-12-22 (build/lib/, committed in lib/)

| Figure | tt | ss |
|---|---|---|
| Clk-Q, Q rising (ps), CLK slew 30.8 ps, load 5 fF | 115.7 | 181.9 |
| Clk-Q, Q falling (ps), same point | 153.5 | 241.8 |
| Q transition rising / falling (ps), same point | 36.5 / 30.1 | 58.0 / 48.2 |
| CLK capacitance (fF) | 4.63 | 4.44 |
| CLK max_transition (ps) | 256.3 | 256.3 |
| CLK minimum pulse width high / low (ps), CLK slew 10.3 ps | 93.3 / 32.3 | 152.0 / 53.4 |
| internal energy per Q rise / Q fall / CLK fall (fJ), same point as Clk-Q | 6.5 / 12.6 / 8.0 | 5.3 / 10.4 / 6.5 |
| leakage, CLK stopped low (nW) | 106 | 2.1 |
| leakage, CLK stopped high (uW) | 9.23 | 3.83 |

The Clk-Q fall is about 38 ps slower than the rise at tt, which puts the duty cycle of Q above 50 %. The Clk-Q, duty-cycle and fmax columns beside sg13g2_dfrbp_1 come with the rate benches and are open rows of signoff/pending.

The slew search found no slow edge that stops the cell: it divides at every step up to 512.6 ps at both corners, where the search ends after 8 steps. The axis therefore ends at half of 512.6 ps, a slew at which the cell is known to divide, and the slowest slew stays an open row (plan:bench-slew).

In that run on an 8-core machine, the characterise stage made 165 ngspice runs for both corners in 286 core-seconds (about 1.7 s a run) and 132 s of wall time, so on a 2-core machine it takes about 2.5 minutes.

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
| `make views` | copies build/lef, build/lib and build/verilog into lef/, lib/ and verilog/, the committed views |
| `make test` | builds, characterises, signs off with `signoff run signoff/lintel.toml`, runs the tests and prints the report with signoff/pending; each stage prints its wall time, core-seconds and ngspice run count |
| `make clean` | removes build/ |

`make test` never copies views, because the `rebuilt` check compares lef/, lib/ and verilog/ with build/. After a change to a cell or a bench, run `make` and `make views` and commit the three folders.

In Tcl, with `TCLLIBPATH` set to tcl/:

```
% package require lintel
% lintel::build tspc_div2_x1
% lintel::report
```

`lintel::build CELL` (or `all`) writes the schematic netlist, the Magic layout, GDS and LEF, and the netlist that `signoff extract` writes, which is the one every simulation uses. `lintel::char -cells {CELL ...} -corners {tt ss}` characterises, building first any cell whose netlist is missing or older than its sources, and `lintel::views` writes the Liberty and Verilog.

The tests (tests/all.tcl) end on a line "N passed, N failed". Besides the package's own cases, tests/crosscheck.test holds the Liberty against figures found another way: the CLK capacitance against a hand calculation from the gates and wiring on CLK, and the leakage, the energies and division at max_transition against plain decks in tests/cases/.
