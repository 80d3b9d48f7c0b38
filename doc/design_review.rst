Design review
=============

Before any cell was drawn, the plan was read for ways the library could fail
in ordinary operation, at its limits and mode changes, and against the CI
budget. Table 1 lists what that reading found. Every fix is part of
lintel: architecture, and each row is kept with the test or run that covers it.

So far one cell exists, with its schematic, layout, build, LEF, Liberty at tt
and ss, and Verilog, and the sign-off run checks it for drc, abutment, lvs,
pex, lef, original, logic, liberty, arcs, rebuilt and faults. Three rows are
covered now (R3, R4 and R5) and two in part (R6 and R7). The test for every other row belongs
to a later part, named in the last column, and the row stands on the pending
list (signoff/pending) under a ``plan:`` key until that part is built.

.. list-table:: Table 1. Findings from reading the plan
   :header-rows: 1
   :widths: 5 32 9 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The static cells (c2mos_div2_x1, tgms_div2_x1) cannot reach 6.0 GHz at
       tt or 3.5 GHz at ss once extracted, because the kit's sg13g2_dfrbp_1
       already fails at 3.8 and 2.5 GHz on its schematic netlist. As binding
       rows these would never pass, so release 1 could never sign off and
       release 2 would never be drawn.
     - high
     - The toggle-rate targets are stretch rows, and ``lintel::report``
       prints the topologies below them. The binding rows are floor rates per
       class, 2.5 and 1.5 GHz (TSPC cells 4.0 and 2.4 GHz).
     - The fmax bench and the specification rows (later part). On the pending
       list until then.
   * - R2
     - The shared-offset fault patched our fallback offset writer, which
       never runs when the kit's statistical cards are used. The fault then
       changed nothing and could not be caught. A shared offset can also move
       rise and fall together and leave the spread near its normal value.
     - high
     - The patch goes into the Monte Carlo deck writer and replaces the kit's
       draw per device with one draw for all. Every Monte Carlo deck holds
       twin instances, whose duty-cycle difference has zero spread under a
       shared offset.
     - Monte Carlo (later part), with the shared-offset fault and the twin
       duty-cycle test. On the pending list until then.
   * - R3
     - Views written straight into lef/, lib/ and verilog/ make the rebuilt
       check compare each file with itself, and it fails on every run.
     - high
     - Views are built into build/, ``make views`` copies them into the
       committed folders, and ``[[rebuilt]]`` pairs the two.
     - The rebuilt check of the sign-off run, which pairs lef/, lib/ and
       verilog/ with build/lef/, build/lib/ and build/verilog/.
   * - R4
     - On a 2-core CI, release 1 alone took 58 of the 60 minutes. Constraint
       tables of 5 by 5 points with 8-step bisections came to about 2,500
       ngspice runs.
     - high
     - The budget is counted in ngspice runs and holds both releases within
       60 minutes. Constraint and pulse-width tables run over CLK slew only,
       and each bisection starts from its neighbour's result. Each stage
       prints its wall time, core-seconds and run count.
     - The stage times that each CI run prints.
   * - R5
     - Release-2 cells in the release-1 Liberty files make the first
       configuration fail its liberty check.
     - medium
     - Each release has Liberty files and a sign-off configuration of its own.
     - The liberty check's items tt/listed and ss/listed, which find no cell
       in the release-1 Liberty files outside library.cells. Release 2 has no
       files yet (``plan:config-release2``).
   * - R6
     - On a fresh clone, ``lintel::lvs all`` after building one cell fails the
       others for missing layouts. ``--only lvs`` also empties the full run's
       report folder, and the report then reads a partial result.
     - medium
     - Every lintel command builds what it reads first. ``lintel::lvs`` runs
       under a sign-off variant of its own, and the report reads lintel's own
       run folders.
     - In part, by the build tests: ``lintel::build`` on a fresh clone, and its
       errors for an unknown cell, a missing tool and a kit that is not
       installed (the invented kit name nokit). The lvs and report parts come
       with ``lintel::lvs`` and ``lintel::report`` and are on the pending list
       until then.
   * - R7
     - A slow CLK edge (1.26 ns, a point on the kit's grid) lets the first and
       third stages of tspc_div2_x1 conduct at once, and Q does not toggle.
       The fmax bench never sees this, and OpenSTA accepts the slew in the
       block.
     - high
     - The slew bench finds the slowest CLK slew at which the cell still
       divides. The Liberty slew axis and the CLK max_transition stop at half
       of it, a binding row checks division at max_transition, and the block's
       SDC sets the same limit.
     - In part. The slew bench and the axis are built (``make char``), and
       tests/crosscheck.test runs a plain deck at max_transition at tt and ss.
       With the present sizing the case did not occur: tspc_div2_x1 divided
       at every step of the search up to 512.6 ps at both corners, and a
       probe deck outside the project (not kept) divided at 2 ns. The search reaches its step limit, so the slowest slew is
       not found and the axis ends at half of 512.6 ps (``plan:bench-slew``).
       The binding row and the block's SDC come with the rate benches and the
       block.
   * - R8
     - A kit copy with a missing or garbled mismatch include was taken to have
       no statistical parameters, so the assumed coefficients were used
       without notice and the run passed.
     - medium
     - The source is chosen by whether the corner library has a mismatch
       section. If it has one, a missing file or a coefficient that does not
       parse stops lintel with an error.
     - Monte Carlo (later part). On the pending list until then.
   * - R9
     - With the slave feedback of tgms_div2_x1 cut and CLK stopped low, the
       floating node settles at a trip point and Q goes to one fixed rail. If
       that rail matches the stored value, a check against the nearest rail
       passes.
     - medium
     - The hold bench stops CLK in each phase, after an even and after an odd
       number of edges, and judges Q against its own level at the stop.
     - The static cells and the hold bench (later part). On the pending list
       until then.
   * - R10
     - ``lintel::mc -runs 200`` with unseeded fmax searches takes
       about 110 s a sample, over 3 hours on 2 cores. The fmin search had no
       step limit.
     - medium
     - Each sample's fmax search starts at 0.95 times the nominal fmax, with
       one 5 % step and 3 bisections (replaced by S5). fmin is lowered by
       decades and then bisected twice. The run time is documented and the
       progress printed.
     - Monte Carlo (later part). On the pending list until then.
   * - R11
     - The root-sum-square estimate varied only threshold and current factor,
       but the kit also draws w (4 nm) and l (2 nm). For the X1 output PMOS
       the l draw alone moves the current by 1.5 %, so a correct design's
       Monte Carlo sigma lands 15 to 45 % above the estimate.
     - medium
     - The estimate varies w and l as well, and its band is set from the
       sample count.
     - Monte Carlo (later part). On the pending list until then.

None of these fixes eases a requirement. The toggle-rate targets are still
measured at every corner, and every miss is printed.

Second review
-------------

Five more cases were found by reading the plan and its specification
(lintel: architecture, section "Specification"). Nothing was simulated for
them. S1 extends the hold bench of R9, S4 the slew bench of R7, and S5
replaces the Monte Carlo search of R10. None of the parts concerned is built
yet, so each fix is written as a rule in that part's row of the pending list
(signoff/pending), under the key in table 2, until the part is built.

.. list-table:: Table 2. Cases from the second reading
   :header-rows: 1
   :widths: 5 34 9 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
   * - S1
     - A 2/3 static cell (tgms_div23_x1, c2mos_div23_x1) stopped with CLK low
       in state A = 0, B = 1 can lose B to leakage while Q, which follows A,
       holds, so the static hold row passes. On restart A takes
       NOR(0, 0) = 1 and Q rises one input period early. Stopping after one
       even and one odd edge count reaches only two of the three states.
     - high
     - For 2/3 cells the hold bench stops CLK in every state, at both MC
       levels and in both clock phases, restarts it after 1 ms and requires
       Q to continue its exact sequence.
     - Not built yet. The rule and the case stand on the pending list as ``plan:hold-div23-states``.
   * - S2
     - No row bounds the lowest rate of the dynamic cells, and the block runs
       them slowly. At ss with CLK_IN at 2.4 GHz and P[2:0] = 111, the third
       tspc_div23_x1 is clocked at 2.4 GHz / (2 x 3 x 3), about 133 MHz. A
       dynamic cell placed after the last stage of the release-2 block would
       see 2.4 GHz / 216, about 11 MHz. fmin is only reported, and no minimum
       CLK_IN is stated.
     - high
     - A binding fmin row at every corner, set by the slowest clock that any
       dynamic stage receives in either block. The minimum CLK_IN is stated,
       and dynamic cells are placed ahead of static ones in the chain.
     - Not built yet. The rule and the case stand on the pending list as ``plan:fmin-row``.
   * - S3
     - The MC setup and hold tables have no MC slew axis. A 600 ps MC ramp
       that crosses 50 % 50 ps before CLK meets setup in timing analysis, yet
       MC is still near mid-rail when CLK rises. B can then take the wrong
       value and give an unwanted divide-by-3 cycle.
     - medium
     - MC setup and hold are characterised over CLK slew and MC slew for both
       MC edges, and MC gets a max_transition at the end of its slew axis.
     - Not built yet. The rule and the case stand on the pending list as ``plan:mc-setup-hold-slew``.
   * - S4
     - The clock-slew limit is measured and checked on the TSPC cells only.
       The tgms and c2mos cells invert the clock locally (the lecture
       "Latches and Flip-Flops", section "Master-Slave Latches"), so on a
       slow CLK edge QN can race through both latches and the toggle is lost.
       Nothing establishes a limit for them.
     - high
     - The slew bench and the binding clock-slew row apply to every divider,
       at every corner and both MC levels. Each cell's max_transition comes
       from its own result.
     - Not built yet. The rule and the case stand on the pending list as ``plan:slew-static-cells``.
   * - S5
     - The Monte Carlo fmax search (start at 0.95 times nominal, one 5 % step,
       3 bisections) cannot bracket most samples. With a nominal 5.00 GHz, a
       sample above 4.99 GHz passes at both rates, and one below 4.75 GHz
       fails the start and then passes twice after halving. Only samples
       between 4.75 and 4.99 GHz give a figure, so the mean, sigma and
       greatest value come out wrong.
     - medium
     - From the start the search steps up or down by 5 % until one pass and
       one fail bracket fmax, with enough steps for the expected spread. A
       sample left unbracketed counts as a failed run. The run time of
       ``lintel::mc`` is recomputed.
     - Not built yet. The rule and the case stand on the pending list as ``plan:mc-fmax-bracket``.
