# lintel

lintel is a library of clock-divider cells for IHP SG13G2 and a Tcl package (`package require lintel`) that builds, signs off and compares them. Each cell is drawn by its own Magic Tcl script on the kit's standard-cell grid, so it abuts the kit's cells and can be placed in an OpenROAD block.

## Cells

| Cell | Topology | Ports | Size |
|---|---|---|---|
| tspc_div2_x1 | positive edge-triggered TSPC flip-flop with QN fed back to D ("Latches and Flip-Flops", section "Master-Slave TSPC Flip-flops", (a)) | CLK, Q, VDD, VSS | 12 sites, 5.76 x 3.78 um |

Q toggles on every rising CLK. It is driven by a two-finger inverter (Wn 1.0 um, Wp 1.68 um), so a load never reaches the storage node QN. Every device is `sg13_lv_nmos` or `sg13_lv_pmos` with L = 0.13 um, NMOS 0.5 um and PMOS 0.84 um wide. The schematic (cells/tspc_div2_x1/) keeps the flip-flop core `tspc_dff` with D exposed, and the cell is its wrapper with QN tied to D.

The pins CLK and Q are on Metal1, and Q sits on the Metal2 track at x = 0.96 um. Internal wiring is Metal1 except one short vertical Metal2 jumper on net X at x = 3.51 um, which the LEF lists as an obstruction.

## Results

| Figure | tspc_div2_x1 | sg13g2_dfrbp_1 | Source |
|---|---|---|---|
| area (um2) | 21.773 | 52.62 | tspc_div2_x1: figure `tspc_div2_x1.area_um2` of the lvs check in `signoff run signoff/lintel.toml`, stage signoff of `make test` (2026-12-22); sg13g2_dfrbp_1: SIZE 13.92 BY 3.78 in the kit's sg13g2_stdcell.lef |

The Clk-Q, duty-cycle and fmax columns come with the benches. Until then they are open rows of signoff/pending.

## Tools

The flow needs xschem, Magic, ngspice 45 and the kit under `$PDK_ROOT/ihp-sg13g2`, plus tclsh with tcllib and GNU make. Sign-off is the machine's `signoff` command, which the project needs and never wraps or edits. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which also holds every cell, bench, fault, corner and block that is not built yet.

On a fresh machine, from the project's root:

```
apt-get update && apt-get install -y tcl tcllib make
make test
```

`bash .ci/run` does the same, as CI runs it.

## Make targets

| Target | What it does |
|---|---|
| `make` | builds every cell into build/ and prints the report |
| `make views` | copies build/lef into lef/, the committed views |
| `make test` | builds, signs off with `signoff run signoff/lintel.toml`, runs the tests and prints the report with signoff/pending; each stage prints its wall time, core-seconds and ngspice run count |
| `make clean` | removes build/ |

`make test` never copies views, because the `rebuilt` check compares lef/ with build/lef/. After a change to a layout, run `make` and `make views` and commit lef/.

In Tcl, with `TCLLIBPATH` set to tcl/:

```
% package require lintel
% lintel::build tspc_div2_x1
% lintel::report
```

`lintel::build CELL` (or `all`) writes the schematic netlist, the Magic layout, GDS and LEF, and the netlist that `signoff extract` writes, which is the one every simulation uses.
