=============
Design review
=============

1 Findings and their coverage
=============================

Two reviews of the plan came before the code. The first gave the twelve findings R1 to R12 of the Nodelle design review (Section 1, Findings). The second gave four cases, S1 to S4, found by reading the plan and the specification with nothing simulated. S1 and S2 were then probed in ngspice (Section 4). The table below gives each failing case, its severity, the fix or the reason for none, and the test, run or open item that covers it. A row whose part is not built yet names its key in signoff/pending, which CI prints.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A bracket of 2 ns bisected to 0.25 ps needs about 25 runs for both criteria (dlclkp_2 GATE rise setup at 0.5/0.5 ns), so a cap of 24 turns most searches into errors.
     - high
     - Warm-started bracket from the neighbouring point, pass-fail to 0.5 ps, bracketed secant for pushout, count limit from the bracket width. Not built yet.
     - plan:constraints:setup_hold
   * - R2
     - A constraint search must simulate failing offsets, and a failed measurement ended every job, so no constraint table could be written.
     - high
     - The measure parser takes a list of names that may fail, and drops them from a point only when ngspice printed their failure. Delay decks list none, so a failed delay measure stays an error. The probe classification is not built yet.
     - unit tests ParseMeasurements.* and Runner.MeasurementWithoutCrossingMayFail; plan:constraints:setup_hold
   * - R3
     - Pushout had no edge to measure where the correct outcome is a standing output (latch setup, clock gate disable, DE fall setup, removal).
     - high
     - Criteria follow the correct outcome: D to Q pushout for latch setup, a glitch limit for a standing output. Not built yet.
     - plan:constraints:setup_hold
   * - R4
     - The other side fixed at 2 ns overlapped the leaving edge (sdfrtp_4 D hold at 0.01/1.5 ns), ngspice simulated a backward PWL with a warning only, and the search converged on a wrong waveform.
     - high
     - The stimulus generator refuses overlapping edges and PWL times that do not increase as printed, and any ngspice warning or error line ends the job. Edge gaps follow from each point's ramps and load. Placing the unsearched side of a constraint is not built yet.
     - unit tests Pwl.OverlappingEdgeIsRefused, Pwl.BackwardTimesAreRefused, Pwl.TimesEqualAsPrintedAreRefused, DelaySweep.OverlappingEdgesAreRefused and Runner.BackwardPwlWarning; plan:constraints:setup_hold
   * - R5
     - The kit's 3 by 3 constraint tables bend by up to 38 ps between points, and nothing checked between them.
     - high
     - Constraint refinement at 1.5 ps, up to 7 points an axis, and an off-grid recheck. Not built yet. Delay tables are refined already (Section 2).
     - plan:constraints:refinement, plan:recheck
   * - R6
     - The CI budget left out the fault copies and used the wrong search cost.
     - high
     - Each fault's build re-runs only what its patch changes, because the run cache is keyed by deck text and netlist content and the decks name the netlist by a relative path. ccache lives outside the tree, so a copy reuses it. The CI time on two cores is measured in Section 3.
     - .ci/run under taskset -c 0,1 (Section 3); the latch fault's build log shows 1 sweep simulated and 9 from the cache
   * - R7
     - The SCE fault never ran in CI because sdfxtp_1 comes from lib/tt/.
     - high
     - The fault's build re-runs sdfxtp_1 SCE setup at the middle point, and the recheck shares no code with the search. Not built yet.
     - plan:fault:sce_toggles_scd
   * - R8
     - Plain cells lie near the 25% median bound (plain dlclkp_2 was 20 to 29% faster than the kit).
     - high/medium
     - dlclkp_2 is characterised from the C-only extraction that the sign-off simulates. A cell whose model misses is left out and listed. The median of the plain cells is taken by the sign-off's reference check.
     - signoff run, reference check (Section 3)
   * - R9
     - A two-latch check with only the first latch borrowing passed a D to Q table at twice its value.
     - medium
     - Both latches borrow, and the segment and second borrow are held to 10% of the segment delay. Not built yet.
     - plan:path:two_latch, plan:fault:latch_two_latch_path
   * - R10
     - Doubling one of the four output fingers of sdfrtp_4 moves CLK to Q fall by only 1.5 to 2.6%.
     - medium
     - All four fingers are lengthened, and the failing item is the CLK to Q fall slew. Not built yet.
     - plan:fault:nfet_length
   * - R11
     - The hdll headers have slew derate 0.75 and no driver waveform, so the written slew came out 44% low and the ramp 33% slow.
     - medium
     - A library slew s is a ramp of s x derate / (upper - lower threshold), and a written slew is the threshold time divided by the derate. A header without a driver waveform gets a straight ramp. The hdll twins get their own sign-off configuration, not built yet.
     - unit tests Slew.RampAndWrittenSlewAtDerateOne, Slew.RampAndWrittenSlewAtDerateThreeQuarters and Slew.InputEdgeWithoutWaveformIsARamp; plan:hdll:twins
   * - R12
     - A left-out arc listed under the sign-off's key can't be pending, and an empty row fails.
     - low
     - An arc whose refined table still misses is left out of the library and listed as model:CELL/ARC with its worst centre error. `nodelle pending` fails the build when such an arc has no row, when a model: row names an arc that was written, or when an accuracy gate stands on the list.
     - unit tests Pending.*; make lib runs the check
   * - S1
     - sdfxtp_1 SCE setup differs between the states D=0, SCD=1 and D=1, SCD=0, so a search in one state can write the smaller value, and its recheck passes.
     - high
     - Constraint arcs enumerate side states, the largest value is written at each point, and in the recheck v + 3 ps must pass in every state and v - 3 ps fail in at least one. Not built yet.
     - plan:constraints:side_states; probe in Section 4
   * - S2
     - A narrow CLK pulse on dlclkp_2 can lift GCLK past 50% without reaching a full clock level, so the final-rail rule and the delay measure both accept a runt clock.
     - high
     - In the GATE hold and CLK-high pulse-width searches and their recheck, GCLK must reach 90% of VDD and stay there until CLK falls. Not built yet.
     - plan:constraints:clock_gate_criteria; probe in Section 4
   * - S3
     - Both CI recheck points have equal related and constrained slews, so swapped axes pass, and the off-grid point at 1.0 ns becomes a grid point once refinement splits the last interval.
     - medium
     - The two CI points are taken from the written indices: the grid point of first related and last constrained slew, and the point at 30% and 70% of the two last intervals. Not built yet.
     - plan:recheck
   * - S4
     - A pin capacitance written 1.67 times too large (charge over the whole ramp divided by the 20% to 80% swing) would pass every check that the plan lists, and the device fits had no second check either.
     - medium
     - Pin capacitance is measured a second way, by the 50% delay through 100 kohm (`make check`, 20% on the mean of both edges), and the sign-off's arcs check compares it with charge over swing within a factor of 1.35. Device fits are not built yet, and will get a one-point hand calculation from simulated currents within 20%.
     - unit tests Capacitance.BothMethodsGiveTheProbeCapacitors and CapacitanceComparison.ScaleOfTheWrongSwingFails; make check in CI; the sign-off fault capacitance_partial_swing; plan:devices:fits

2 Delay tables
==============

Delay and slew tables start from the kit's index lines for each arc. The centre of every grid cell is simulated and compared with bilinear interpolation of its corners. Where a centre misses by more than 2.5% or 1 ps, whichever is larger, the four edge midpoints of that grid cell are simulated, and each axis whose linear interpolation misses along an edge gains the interval's midpoint. Both axes gain it where neither edge alone misses. This repeats for at most three rounds and 12 points an axis, and the grid after the last round is checked again.

3 Runs
======

The runs below give the figures that the findings R6, R8 and S4 rest on. Times are wall times.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Figures
   * - ``make lib`` on 8 cores with an empty run cache, at commit 18f3fb3
     - 2 min 10 s (6.0 CPU minutes), 10 sweep decks, each loading the models once
   * - ``bash .ci/run`` under ``taskset -c 0,1`` with an empty HOME, in a clean clone of commit 3dfc66f
     - 5 min 15 s in all (8.2 CPU minutes), of which the two fault copies took 64 s; 171 unit tests passed; SIGNOFF PASS
   * - ``signoff run signoff/nodelle.toml`` in the same CI run, on the library rebuilt there
     - kit median 1.73% over 224 entries for the extracted dlclkp_2 (bound 10%), 17.7% over 392 entries for the plain dlxtn_2 (bound 25%); 28 of 28 arc items, 2 of 2 rebuilt items and 2 of 2 faults pass
   * - ``make check`` on the library of commit 18f3fb3
     - pin capacitance by RC delay between -5.6% and -11.1% of charge over swing on the four inputs (bound 20%)

The transients of each delay table, summed over its side states, are given below from the same ``make lib`` run. The kit grid count holds the 49 grid points and 36 centres of each state.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 20 20

   * - Arc
     - States
     - Grid
     - Transients, kit grid
     - Transients, refined
   * - dlxtn_2 D to Q
     - 1
     - 7 x 7
     - 85
     - 85
   * - dlxtn_2 GATE_N to Q
     - 1
     - 7 x 7
     - 85
     - 85
   * - dlclkp_2 CLK to GCLK
     - 2
     - 8 x 7
     - 170
     - 220

4 Probes of the second review
=============================

S1 and S2 were probed on the kit's plain netlists at tt, 25 C and 1.8 V by ``make probes`` (tests/cases/review/run_probes.sh), and the figures are reported in the report on the review probes. sdfxtp_1 needs 79.3 ps of SCE setup with D=0 and SCD=1 but 158.4 ps with D=1 and SCD=0, so S1 holds. dlclkp_2 gives a GCLK pulse that crosses 50% but peaks below 90% of VDD for CLK high widths from 95 ps to 110 ps at 0.05 ns CLK slew, so S2 holds. S3 and S4 need no simulation to show. S3 follows from the recheck points being equal in both slews, and S4 was answered by the capacitance check of Section 3.
