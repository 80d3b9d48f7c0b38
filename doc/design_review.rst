Design review
=============

Before any cell was drawn, the plan was read for ways the library could fail
in ordinary operation, at its limits and mode changes, and against the CI
budget. Table 1 lists what that reading found. Every fix is part of
lintel: architecture, and each row is kept with the test or run that covers it.

Three cells exist now: tspc_div2_x1, c2mos_div2_x1 and tgms_div2_x1, each
with its schematic, layout, build, LEF, Liberty at tt and ss, Verilog and the
specification rows of its rate, slew and (for the static cells) hold
benches. The sign-off run checks them for drc, abutment, lvs, pex, lef,
original, logic, liberty, arcs, spec, rebuilt and faults. Six rows are
covered now (R1, R3, R4, R5, R7 and R9) and one in part (R6). The test for
every other row belongs to a later part, named in the last column, and the
row stands on the pending list (signoff/pending) under a ``plan:`` key until
that part is built.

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
     - The floor-rate rows are binding and the toggle-rate targets are
       stretch rows of all three cells in signoff/lintel.limits.toml (2.5 and
       1.5 GHz for c2mos_div2_x1 and tgms_div2_x1), and ``lintel::fmax`` and
       ``lintel::report`` print the cells below the targets.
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
     - The slew bench and the axis (``make char``), the binding row
       tspc_div2_x1_clock_slew, which signoff runs at max_transition at tt
       and ss, a test that holds the row's slew equal to the Liberty's
       max_transition, and a plain deck at max_transition in
       tests/crosscheck.test. With the present sizing the case did not occur:
       tspc_div2_x1 divided at every step of the search up to 512.6 ps at
       both corners, so the slowest slew is not found and the axis ends at
       half of 512.6 ps (``plan:bench-slew``). The block's SDC comes with the
       block (``plan:block``).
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
     - The hold bench (bench/hold.inc) and the binding rows
       ``CELL_static_hold`` and ``CELL_hold_sequence`` of both static cells.
       The fault ``tgms_feedback_cut`` removes the slave feedback of
       tgms_div2_x1 and fails ``tgms_div2_x1_static_hold``. tests/hold.test
       holds the judge to hand figures on ideal dividers whose Q settles
       towards either rail.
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
replaces the Monte Carlo search of R10. Where a part is not built yet, its fix
is written as a rule in that part's row of the pending list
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
     - In part. tspc_div2_x1 has the binding row tspc_div2_x1_lowest_rate
       (25 MHz at tt and ss), and ``lintel::fmin`` searches its lowest rate
       for the study. The stated minimum CLK_IN and the order of the stages
       come with the block and stay on the pending list as ``plan:fmin-row``.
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
     - In part. The slew bench and the clock-slew row run on all three
       divide-by-2 cells at both corners. Both MC levels of the 2/3 cells
       come with those cells, and the rule stands on the pending list as
       ``plan:slew-static-cells``.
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

Start of the fmax search
------------------------

The architecture starts each fmax search at 0.8 times the fmax in the
committed Liberty header, or at 2 GHz for a new cell, and allows 16 steps of
5 %. After tspc_div2_x1 was resized it divided at 5.1 GHz at tt, but 16 steps
from 2 GHz reach only 4.37 GHz, so its first search stopped at the step limit
and no header ever held a figure to start the next one from. A first fix kept
the last search's result as a comment line in each Liberty header and started
from 0.8 times that figure, or from the highest rate that divided. One reader,
given only the architecture, the requirements of the rate benches and that
fix, found the cases in table 3. We took the reader's fix: every search now
starts at the cell's own floor rate at the corner (its binding row), or at
2 GHz for a cell with no floor row such as sg13g2_dfrbp_1, and allows 20
steps. From 4.0, 2.5, 2.4 and 1.5 GHz that reaches 10.6, 6.6, 6.4 and 4.0 GHz,
each above its corner's toggle-rate target. The Liberty headers carry no
fmax, and the search runs only in the study stage.

.. list-table:: Table 3. Cases from the reading of the fmax start
   :header-rows: 1
   :widths: 5 34 9 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
   * - F1
     - With the search inside the view writer, the characterise stage runs
       24 searches once every release-1 and release-2 cell exists (6
       divide-by-2 cells and 3 2/3 cells at two MC levels, both corners), about
       9 runs each from a known start and up to 23 from 2 GHz, 5 to 14 minutes
       on 2 cores that the budget does not hold.
     - high
     - The search stays in the study stage, and the view writer never runs it.
     - Built. ``make test`` runs ``lintel::fmax`` and ``lintel::fmin`` in the
       study stage, which prints its run count and core-seconds.
   * - F2
     - A start kept in the committed Liberty is never checked, because the
       rebuilt check ignores comments and CI never commits. A 5.1 GHz cell
       stays without a figure on every CI run until someone commits new
       views, a cell resized from 4.0 to 9 GHz reaches only 6.98 GHz, and the
       built Liberty depends on the committed one.
     - high
     - Start at the cell's floor rate at the corner and allow 20 steps, so the
       search has no history. No fmax line in the Liberty.
     - Built. tests/fmax.test: the start comes from the floor rows (4.0 and
       2.4 GHz for tspc_div2_x1, 2 GHz for sg13g2_dfrbp_1), a failure at the
       twentieth step from 4.0 GHz gives a figure, a cell still dividing at
       10.61 GHz gives none, and a 5.1 GHz cell gets its figure on the first
       search.
   * - F3
     - ``lintel::mc`` starts each sample at the nominal fmax. A header with no
       figure gives no nominal, and a start 48 % off (1.05 ** 8) leaves every
       sample unbracketed, about 1,600 wasted runs for 200 samples.
     - high
     - ``lintel::mc`` runs its own nominal search first and stops with its
       reason before any sample when that search has no figure.
     - Not built yet (Monte Carlo). The rule stands on the pending list under
       ``plan:mc-fmax-bracket``.
   * - F4
     - sg13g2_dfrbp_1 has no Liberty of ours, so its start is always 2 GHz. A
       reference above 4.37 GHz (likely at the release-3 ff corner) would
       never get a figure.
     - medium
     - 20 steps from 2 GHz reach 5.31 GHz. The reference measured 3.28 GHz
       at tt and 1.98 GHz at ss (``make study``). The ff corner comes with
       release 3.
     - Covered at tt and ss by the study stage's figures. The ff case stands
       with ``plan:corner-ff``.
   * - F5
     - A 2/3 cell has one start for both MC levels. If its two levels differ
       by more than 48 %, the Monte Carlo samples of one level never bracket.
     - medium
     - Each MC level has its own floor row and its own search.
     - Not built yet (tspc_div23_x1). The rule stands on the pending list
       under ``plan:cell-tspc_div23_x1``.
   * - F6
     - ``lintel::fmax`` as the first command of a session would build the
       whole Liberty first, about 660 runs, because the view writer ran the
       search.
     - medium
     - Removed with F1. ``lintel::fmax`` builds and extracts only the cells
       its decks place.
     - Built. ``lintel::fmax`` as the first command in a fresh copy of the
       project built tspc_div2_x1, extracted sg13g2_buf_4, sg13g2_inv_1 and
       sg13g2_dfrbp_1, and ran only rate decks, 57 of them in 2 minutes on
       8 cores.
   * - F7
     - A header line named a run folder that no other clone has, a reason
       holding ``*/`` would end the comment early, and the driver-limited mark
       was lost.
     - low
     - Removed with F2. The figures and their runs stay in build/char/.
     - Built. No fmax line is written into any Liberty.

Fourth review
-------------

The first measured cells were run again on a second circuit outside the
project, with the same driver and load but another way of judging division
(the spacing of Q's edges and Q's extremes). That run found J1 to J4, and one
reader then went through the fixes against the whole plan and found V1 to V3
(lintel: architecture, sections "Benches" and "Specification"). J1, J2 and V1
concern the division judge, and J3, J4, V2 and V3 the step limits and the
slew search. All seven are built.

.. list-table:: Table 4. Cases from the fourth review
   :header-rows: 1
   :widths: 5 34 9 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
   * - J1
     - tspc_div2_x1 at 5.23 GHz and tt: Q rises every two input periods and
       reaches both rails, but each falling edge crosses VDD/2 about 11 ps
       before the judge's sample at the ideal input edge, so Q reads 0.193 V
       there and the run fails. The fmax that the old judge reported (5.11 GHz
       at tt, 3.20 GHz at ss) marks where Q's phase meets the input edge.
     - high
     - The judge (bench/divides.inc) takes its windows from Q's own crossings
       of VDD/2: exactly 8 rises in the window, each ratio input periods after
       the last within a quarter period, and Q within 10 % of its rail away
       from its crossings.
     - Built. tests/fmax.test runs the judge on ideal dividers, among them one
       whose Q edges cross 1 ps before each input edge, which divides (a run
       of the earlier judge on the same deck read 17 of its samples off-rail).
       tests/crosscheck.test shows that the rate bench divides at 5.23275 GHz
       at tt. Every fmax was measured again (the README's table 2 of that
       time): tspc_div2_x1 now reaches 5.98 GHz at tt, divides at the 6.0 GHz
       target, and reaches 3.59 GHz at ss, and the other cells kept their
       figures.
   * - J2
     - The plain deck tests/cases/rate_plain.sp sampled Q at the same instants
       as the judge, so the cross-check agreed with the judge's error.
     - high
     - The second simulation judges by another method: Q's period from its
       first and last rising crossing over 40 input periods, and Q's greatest
       and least values after the settling periods.
     - Built, with one listed miss. tests/crosscheck.test: the plain deck
       divides at 0.97 times the tt fmax and at 5.23275 GHz, and the method
       itself is tested on written square waves. At 1.03 times the tt fmax
       it still divides, up to 6.3 GHz, because it does not hold Q near its
       rail between crossings, which is where tspc_div2_x1 fails the judge at
       6.02 GHz. The case stays in as ``test:fmax-second-simulation-above``
       on the pending list.
   * - J3
     - Every bench limited its step to 0.9731 ps: 492 characterisation runs
       took 1,654 core-seconds, over the budget of all six divide-by-2 cells.
     - high
     - Step limits follow the fastest edge of each bench, and the budget is
       recomputed at about 1 s a run.
     - Built. Each limit is a fifth of the bench's fastest edge: the CLK ramp,
       at most 14 ps on the arc bench (the fastest Q edge in our Liberty is
       14.8 ps) and at most the short pulse on the pulse benches; a fiftieth
       of the period on the rate bench, at most a fifth of its 20 ps input
       ramp from 500 MHz up, where Clk-Q is read. A one-off comparison of
       every Liberty value of the three cells at tt and ss, old limits
       against new on the 8-step slew axis, put all 1,936 values inside their
       bands (README, section Characterisation); a limit that grew with the
       load put 8 energies past 2 % and was not kept. Every fmax stayed
       within one bisection step. On a clean clone of commit 3df63a3 the
       characterise stage took 477.5 core-seconds for 549 runs with the
       12-step search (0.87 s a run), against 1,954.3 for 492 runs before
       (the clean-clone ``.ci/run`` of that commit on 8 cores; README table 5
       now gives the 2-core run of commit 73ecc24).
   * - J4
     - The slew search stopped at 512.6 ps, below design review R7's failing
       slew of 1.26 ns, so every cell ended on the step limit.
     - medium
     - The search runs to 12 steps (2.6 ns).
     - Built. tests/char.test runs the search to its twelfth step. ``make
       char``: tspc_div2_x1 divides at 1730.0 ps and fails at 2594.9 ps at tt
       and ss (runs tspc_div2_x1-tt-slew-slew2594.93 and -ss-); the static
       cells divide at every step. R7's 1.26 ns lies between the steps at
       1153.3 and 1730.0 ps, where every cell divides. The same 12 decks at
       the last two steps, rerun with the old 0.9731 ps limit, gave the same
       verdicts.
   * - V1
     - A dynamic cell at a low rate whose Q reaches 1.19 V after its rise and
       then leaks to 0.70 V before its next edge passes a judge that only asks
       Q to reach a rail after each crossing.
     - medium
     - Q must stay within 10 % of its rail between crossings, except within a
       quarter input period (at most 100 ps) of each crossing.
     - Built. tests/fmax.test: a Q that sags linearly to 70 % of VDD before
       its fall does not divide, and the judge's level figure matches the hand
       figure (24.05 % of VDD).
   * - V2
     - An edge-tied step limit applied to the hold bench gives 4 ps steps
       through 1 ms stops, over 10 hours of CPU for the static cells.
     - high
     - The hold bench keeps its limit far above the clock period (about 1 us).
     - Built. The hold bench keeps its 1.013 us limit, and the rate bench
       follows its period at every rate, fmin included. On a clean clone of
       commit 3df63a3 the tests stage, whose 67 ngspice runs include the
       hold bench's, took 80.2 core-seconds, and the sign-off stage, which
       runs the hold rows, 129.6 (the clean-clone ``.ci/run`` of that commit
       on 8 cores).
   * - V3
     - sg13g2_dfrbp_1 divides at every slew step up to 2.6 ns, and a search
       that ends on its step limit gives no number, so a robust cell would
       have no slowest slew and no max_transition.
     - medium
     - A cell that divides at the last step takes 2.6 ns, marked as the end
       of the search.
     - Built. c2mos_div2_x1 and tgms_div2_x1 divide at every step to
       2594.9 ps at tt and ss, which ``make char`` prints as the end of the
       search; their CLK max_transition is 1297.5 ps. ``make study``
       (``lintel::slews``) runs sg13g2_dfrbp_1 on the same bench, and it too
       divides at every step at both corners.

The hold judge keeps its own samples, 100 ps before each input edge, because
the clock stops there. It prints the least time from a sample to a Q crossing
(``hold_q_gap_ps``), and tests/hold.test requires at least 100 ps, the
judge's guard around Q's crossings, for both static cells at tt and ss.

Fifth review
------------

A trial route of the three cells through the flow scripts, outside the
project, stopped at pin access (P1). A reading of the fix against the whole
plan then found P2 and P3 (lintel: architecture, sections
"Cell template" and "Views and flow"). All three are built: the LEF comes
from plain ``lef write``, every cell was redrawn so that its pins take a Via1
over a span of x and carry no Metal2, and ``lintel::access`` (README, section
"Pin access") runs OpenROAD's pin access on each cell in CI.

.. list-table:: Table 5. Cases from the fifth review
   :header-rows: 1
   :widths: 5 34 9 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
   * - P1
     - Three copies of the chain sg13g2_buf_4, tspc_div2_x1, c2mos_div2_x1,
       tgms_div2_x1 placed cleanly in R0 and MX but stopped at pin access
       with DRT-0073 (no access point) for tspc_div2_x1 CLK, tgms_div2_x1 CLK
       and c2mos_div2_x1 Q. ``lef write -hide`` had merged the other Metal1
       into blocks 0.18 um from 0.16 um pins, the tgms_div2_x1 Q port was a
       0.05 um label rectangle, and a Metal2 obstruction covered
       tgms_div2_x1 CLK. Every sign-off check of the single cells had passed.
     - high
     - Exact obstruction shapes from plain ``lef write``, no Metal2 where
       Metal1 or poly can carry the net, pins sized for a Via1, and a
       pin-access check in CI over R0 and MX at 7 site offsets.
     - Built. ``make access`` (a stage of ``make test``) runs OpenROAD's
       pin access on every cell as the flow scripts meet it, and on
       2026-12-23 every pin of the redrawn cells had at least 3 access points
       more than 0.08 um apart, one on a Metal2 track, in all 14 placements
       (README, section "Pin access"). The same check on the plain ``lef
       write`` views of commit baf5e68 failed tspc_div2_x1 CLK in MX (no
       access point), tgms_div2_x1 CLK (one point) and Q (a Metal2 shape),
       and found no point on a track at some offsets for c2mos_div2_x1 CLK
       and Q. A trial route of the three chains outside the project then
       found a point for every cell pin and ended with 0 detailed-route
       violations (README, section "Pin access"). Only the routed block
       (plan:block) can show the cells routed in the project's own block.
   * - P2
     - A 0.21 um pin with Metal1 0.18 um away on both sides has one legal
       Via1 centre, on a Metal2 track at only one of the 7 offsets, yet pin
       access still reports five or six off-track points along it, so a check
       that counts points passes.
     - medium
     - At least two access points more than 0.08 um apart, one of them on a
       Metal2 track, in every placement, and at least 0.42 um of legal Via1
       centres along x in every pin.
     - Built. The 0.42 um span of each pin follows from its LEF rectangles
       (README, section "Cells"), and no check computes it; the OpenROAD
       check holds its consequence, a point on a track in all 7 offsets. tests/access.test
       runs tests/cases/access_squeezed.lef, whose
       pin A is 0.21 um wide between Metal1 0.18 um away: pin access gives
       it five points in every placement, and the check fails it at the 12
       placements where none of them is on a track. The same test fails a
       pin narrowed to 0.10 um and pins under a Metal1 or a Metal2
       obstruction, and passes a 0.66 by 0.32 um bar.
   * - P3
     - Plain ``lef write`` makes every shape connected to a port label part of
       the pin on every metal, so Metal2 on a pin's net becomes a Metal2 pin,
       which the access count accepts without a Via1 on Metal1.
     - medium
     - Metal2 that stays in a cell carries internal nets only.
     - Built. The check fails a pin with a shape on any layer but Metal1
       (tests/access.test, access-metal2-pin, and the poly-joined pin of
       access-cases). The LEF comes from ``lef write -nomaster``, so the
       gate poly that joins a pin is in neither the pin nor the
       obstructions, as in the kit's LEF. With plain ``lef write`` the
       old tgms_div2_x1 failed it, because its Q strap became part of the Q
       pin. The redrawn cells carry no Metal2 but one strap on the internal
       net MF of tgms_div2_x1 (README, section "Cells").

Characterisation faults
-----------------------

Faults found in the committed Liberty after release 1 was characterised, each
with the test that shows it.

.. list-table:: Table 6. Characterisation faults
   :header-rows: 1
   :widths: 5 34 9 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
   * - C1
     - tspc_div23_x1, tt, 384.4 ps slews: the rising-MC setup let MC rise
       17.5 ps after CLK, but 15.6 ps leaves B at 0.
     - high
     - A constraint step under a fifth of BN's fastest fall.
     - Built, crosscheck test mc-setup-rise-slowest-point.
   * - C2
     - tspc_div23_x1, tt, MC high: a 39.6 ps low pulse out of state 01
       miscounts, where the table gave 37.7 ps.
     - high
     - Pulses from every state at both MC levels, Q read before every rise.
     - Built, crosscheck tests pulse-low-*.
   * - C3
     - tspc_div23_x1, tt, MC high, 384.4 ps slew: twelve consecutive
       150.9 ps low phases divide by 4, where the table gave 143.7 ps.
     - high
     - Each width also run as a periodic clock from every state.
     - Built, crosscheck tests pulse-low-div23-train*.
