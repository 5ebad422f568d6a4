=============
Design review
=============

1 Findings and their coverage
=============================

Two reviews of the plan came before the code. The first gave the twelve findings R1 to R12 of the Nodelle design review (Section 1, Findings). The second gave four cases, S1 to S4, found by reading the plan and the specification with nothing simulated, and S1 and S2 were then probed in ngspice (Section 4). The constraint review gave Q1 to Q5 (Nodelle design review, Section 2, the constraint review). B1 to B11 were found while the constraint search, its refinement and its recheck were built, B12 to B15 while the scan cells were described, B16 while the history of the old value was built, B17 to B19 while the centre check was built, B20 while the history drop was built, B21 while the search of an added point was made to take the check's reference probe, B22 while the rounds were moved onto one job queue, B23 while sdfxtp_1 was described for both histories, and B24 in README Section 4, by trial runs, by the unit tests and by reading the code. The history and refinement review gave T1 to T8 (Nodelle design review, Section 3); T1 to T5 are covered here, and T6 to T8 come with the launcher. The table below gives each failing case, its severity, the fix or the reason for none, and the test, run or open item that covers it. A row whose part is not built yet names its key in signoff/pending, which CI prints.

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
     - A kit grid point opens 50 ps either side of its neighbour's value, and a point that refinement adds opens 3 ps either side of its state's interpolated value, closed at either end by the probes of the check that found it. Each widens only the side that has not flipped, bisects pass-fail to 0.5 ps and closes pushout by a secant to 0.5 ps that bisects once it has kept one end twice. The count limit is widening steps plus ceil(log2(width / 0.5 ps)) plus 4 a criterion, checked in the deck and again in C++.
     - unit tests ConstraintSearchLog.CountLimitHoldsInEachPhase, ConstraintSearchLog.BracketJustPastTheResolutionFailsInEachCriterion, ConstraintSecant.*, ConstraintCheckRcGate.CheckProbesServeAsTheBracketEndsOfTheSearch and ConstraintSearchRcGate.*; the make lib runs of Section 3 (no limit hit)
   * - R2
     - A constraint search must simulate failing offsets, and a failed measurement ended every job, so no constraint table could be written.
     - high
     - A probe measures the output's final value and its largest excursion after the related edge starts, which always exist, and measures a delay or a 90% crossing only where a guard shows that it exists. The search deck prints no failed measurement, and a failing probe is an outcome. Delay decks still treat a failed measure as an error.
     - unit tests ConstraintJudge.*, RecheckJudge.*, ParseMeasurements.* and Runner.MeasurementWithoutCrossingMayFail; the make lib run of Section 3
   * - R3
     - Pushout had no edge to measure where the correct outcome is a standing output (latch setup, clock gate disable, DE fall setup, removal).
     - high
     - Each state names its outcome: follow (latch setup, D to Q delay), stand (latch hold, clock gate disable, glitch limits of 50% and 10% of the swing) or pulse (clock gate enable, CLK to GCLK delay and the 90% rule).
     - unit tests ConstraintJudge.* and RecheckJudge.*, each just past every limit; DescriptionConstraint.*
   * - R4
     - The other side fixed at 2 ns overlapped the leaving edge (sdfrtp_4 D hold at 0.01/1.5 ns), ngspice simulated a backward PWL with a warning only, and the search converged on a wrong waveform.
     - high
     - The unsearched data edge is placed from the point's ramps and the placement delay (the reference delay, or 0.6 ns for a standing output), keeping P + 100 ps from the related and the probed edge, so no two edges of one pin overlap at any offset. Any ngspice warning or error line ends the job, and delay decks refuse overlapping edges.
     - unit tests ConstraintLayout.EdgesKeepTheirGapsFromMinusToPlusThreeNanoseconds, RecheckPlacement.*, Pwl.OverlappingEdgeIsRefused and Runner.BackwardPwlWarning
   * - R5
     - The kit's 3 by 3 constraint tables bend by up to 38 ps between points, and nothing checked between them.
     - high
     - Every grid cell's centre is checked by probes at the interpolated value of each column plus and minus 2.5 ps in every state and history. A cell whose centre fails has its edge midpoints checked the same way and its axes split, up to 12 points an axis and five rounds, and a table is written once every centre of its final grid passes. A table that still fails is left out with the miss found by searching its failing centres. At the earlier rule (centres searched, 7 points, three rounds) only dlxtn_2 D fall hold was written; the other ten tables of the first cells missed by 2.6 to 7.2 ps.
     - unit tests GridRefinerConstraint.*, GridInterpolate.*, ConstraintCheck.*, ConstraintFinishTable.* and ConstraintNextDecks.*; the make lib runs of Section 3; make check-full; the model: rows of signoff/pending
   * - R6
     - The CI budget left out the fault copies and used the wrong search cost.
     - high
     - Each fault's build re-runs only what its patch changes, because the run cache is keyed by deck text and netlist content and the decks name the netlist by a relative path. ccache lives outside the tree, so a copy reuses it. The CI time on two cores is measured in Section 3.
     - .ci/run under taskset -c 0,1 (Section 3); the latch fault's build log shows 1 sweep simulated and 9 from the cache
   * - R7
     - The SCE fault never ran in CI because sdfxtp_1 comes from lib/tt/.
     - high
     - The fault sce_toggles_scd makes an SCE setup probe hold SCE at 1 and move SCD. Its build reads sdfxtp_1 from lib/tt/ and searches SCE rise setup again at the grid point of the first related and the last constrained slew, rather than the middle point, because that grid point is the one that the CI recheck visits in every table. The recheck, which shares no code with the search, must then fail on the value found there.
     - the [[fault]] sce_toggles_scd of signoff/nodelle.toml, run by the sign-off in CI; the fault trial of Section 3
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
     - Every state is searched at every point and the largest is written with the state that set it. The recheck asks v + 3 ps to pass in every state and v - 3 ps to fail in at least one. sdfxtp_1's SCE tables carry both states (D and SCD at opposite levels, both ways round), and its SCD tables both levels of D (B13).
     - unit tests ConstraintLargest.*, ConstraintFinishTable.LargerStateIsWrittenInEitherOrder and RecheckRule.TwoStatesOfUnequalBoundariesInBothOrders; the make lib run of Section 3, whose per-point states are in the constraints report; the CI recheck of both states at two points of every SCE table; probe in Section 4
   * - S2
     - A narrow CLK pulse on dlclkp_2 can lift GCLK past 50% without reaching a full clock level, so the final-rail rule and the delay measure both accept a runt clock.
     - high
     - Where GCLK must pulse (GATE rise setup, GATE fall hold, the CLK low pulse that enables and the CLK high pulse), its peak after the trigger edge starts must reach 90% of VDD, and where it crosses 90% before the clock starts to fall it must stay there until then. A pulse narrower than its ramp is probed as a runt with the same ramp rates and its 50% crossings w apart. The search and the recheck each hold this rule in their own code, and the planted fault pulse_width_fifty_percent judges the pulse widths by a 50% crossing instead.
     - unit tests ConstraintPulse.* (the runt at 0.8 T against its closed form, just past the 90% rule, both low-pulse states against theirs, and a search whose bracket never flips), ConstraintFinishTable.WiderPulseOfTwoStatesIsWrittenInEitherOrder, ConstraintJudge.PulseFlipsAtNineTenthsOfTheSwing, RecheckPulseJudge.* and RecheckPulseRcGate.*; the sign-off fault pulse_width_fifty_percent
   * - S3
     - Both CI recheck points have equal related and constrained slews, so swapped axes pass, and the off-grid point at 1.0 ns becomes a grid point once refinement splits the last interval.
     - medium
     - The CI points come from the written indices, read in the template's variable order: the grid point of the first related and the last constrained slew, and the point at 30% and 70% of the two last intervals. The writer names each template by its first variable, so two orders never share one. The planted fault constraint_axes_swapped writes each value at the other axis's slews, and the recheck misses on dlxtn_2 D fall hold at both points.
     - unit tests RecheckPoints.*, RecheckTemplate.*, WriterConstraint.* and KitTables.*; the sign-off fault constraint_axes_swapped
   * - S4
     - A pin capacitance written 1.67 times too large (charge over the whole ramp divided by the 20% to 80% swing) would pass every check that the plan lists, and the device fits had no second check either.
     - medium
     - Pin capacitance is measured a second way, by the 50% delay through 100 kohm (`make check`, 20% on the mean of both edges), and the sign-off's arcs check compares it with charge over swing within a factor of 1.35. Device fits are not built yet, and will get a one-point hand calculation from simulated currents within 20%.
     - unit tests Capacitance.BothMethodsGiveTheProbeCapacitors and CapacitanceComparison.ScaleOfTheWrongSwingFails; make check in CI; the sign-off fault capacitance_partial_swing; plan:devices:fits
   * - Q1
     - Every probe was its own ngspice job, so a search of dlclkp_2 GATE setup at 0.01/1.5 ns cost 15 model loads (75 s against 9 s budgeted).
     - high
     - The search of a whole table in one state runs in one deck's control block, which places, runs and judges each probe and echoes it. A table costs one model load a state.
     - the make lib run of Section 3 (8 search decks, one model load each, for 8 tables of 14 points)
   * - Q2
     - A hold can be far negative (dlclkp_2 GATE fall hold at 0.01/1.5 ns), and an old-value edge placed from the clock alone overlapped the probed edge's 2.5 ns ramp.
     - high
     - The old-value edge lies before the earlier of the related and the probed edge and ends P + 100 ps before either starts; widening is one-sided.
     - unit tests ConstraintLayout.EdgesKeepTheirGapsFromMinusToPlusThreeNanoseconds and RecheckPlacement.HoldOldValueEdgeEndsBeforeTheRelatedAndTheProbedEdgeStart; the make lib run (that point searched to -530.1 ps pass-fail)
   * - Q3
     - Only the written pushout value was rechecked, so a pass-fail error of tens of ps would pass every check.
     - medium
     - Both columns are rechecked at v + 3 and v - 3 ps, each on its own criterion; the pass-fail values come from tt.json.
     - unit tests RecheckRcGate.ClosedFormTableHoldsAndAShiftedOneMisses and RecheckRule.*; no table is written yet, so CI rechecks none (plan:recheck)
   * - Q4
     - The budget's search counts were too low (a warm-started point needs about 20 probes).
     - medium
     - Measured on whole tables instead. Refined setup and hold tables reach 103 to 125 searched points in 5 to 7 decks a state, at 9.2 to 15.0 transients a point and state and 286 to 519 CPU s a table. The search runs with a largest step of 4 ps, which matched 1 ps within 0.05 ps at the three points tried and made probes 2.6 times faster, and check-full then held every point at 1 ps. With both cells whole, make lib alone needs 68.3 CPU minutes, more than 40 minutes on two cores, so CI reads dlclkp_2's constraint tables from lib/tt/ and rechecks them (Nodelle Architecture, Section 13.3).
     - the make lib run of Section 3
   * - Q5
     - The two CI recheck points are defined on two axes, so the one-axis min_pulse_width tables had none.
     - medium
     - A one-axis table is rechecked at its first index and at 30% of its last interval, against the linear value there.
     - unit tests RecheckPulsePoints.* and RecheckPulseRcGate.ClosedFormTablesHoldAtTheCheckPoints
   * - B1
     - A search deck on the extracted dlclkp_2 ended with 'Timestep too small' at 3.325 ns: with a 1 ps step, ngspice reached a PWL breakpoint at a whole picosecond a few ulp short.
     - high
     - Every PWL time lies on a 2^-50 s grid and the transient step is 2^-40 s, so whole steps meet each breakpoint exactly. The failing deck needs the extracted cell and the kit models, so it is not a unit test.
     - unit tests ConstraintLayout.GridStepIsThePowerOfTwoBelowTheStep, RecheckStep.* and RecheckGrid.*; the make lib run of Section 3 (no timestep error)
   * - B2
     - ngspice prints a control vector through $& with six significant digits, so PWL times passed as text were rounded.
     - medium
     - PWL vectors are built with let and handed to alter whole.
     - unit test RecheckGrid.SourcesHoldGridTimesInNgspice
   * - B3
     - A control vector named d shadowed the node D, so the D to Q delay measure of dlxtn_2 read the vector and failed.
     - high
     - Every control vector carries a prefix (``s_`` in the search, ``rk_`` in the recheck).
     - unit test ConstraintJudge.FollowDelayFlipsPushoutAtElevenTenthsOfTheReference (delay from D); the make lib run
   * - B4
     - With T lines, ngspice 45 reads outside its memory on a second transient in one deck (shown under valgrind), and a fixture search ended with signal 11.
     - medium
     - The ideal fixtures use lossless LTRA lines. No cell netlist holds a T line.
     - unit test ConstraintSearchRcGate.HoldFallLiesWithinTheResolutionAboveItsClosedForm
   * - B5
     - In a dlxtn_2 hold probe at a 1.5 ns GATE_N slew the related edge began before the old value had reached Q, and the reference probe failed on the excursion.
     - high
     - The old-value edge ends P + 100 ps before the related edge starts, and a setup's return edge starts P + 100 ps after it ends.
     - unit tests ConstraintLayout.EdgesKeepTheirGapsFromMinusToPlusThreeNanoseconds and RecheckPlacement.*; the make lib run
   * - B6
     - A sum of exactly -0.5 ps or a check point exactly 2.5 ps off landed an ulp past its bound.
     - low
     - The comparisons allow 1e-6 ps of rounding.
     - unit tests ConstraintSetupHoldSums.SumAtMinusTheResolutionPassesInEachColumn and ConstraintFinishTable.CheckPointWithinTheBoundIsWritten
   * - B7
     - Two constraint templates of one size in opposite variable orders shared one name, so one table would be read transposed.
     - medium
     - Templates are named by their first variable where it is not the usual one.
     - unit test WriterConstraint.TemplatesOfBothOrdersKeepTheirOwnVariables
   * - B8
     - The ideal fixture rc_gate moves Q as CLK falls, so its standing-output reference probe fails at a 1.5 ns related slew.
     - low
     - None; the fixture is used at 0.05 ns, where its closed form holds.
     - unit tests ConstraintSearchRcGate.* and RecheckRcGate.*
   * - B9
     - Refinement rounds after the kit grid searched every new point at its related slew on both axes, because the deck builder asked the table, whose refined grid is only filled in at the end, whether it had one axis. The centres of the 5 by 5 grids then missed their bilinear values by up to 158 ps.
     - high
     - The deck builder asks the refiner. Found in the first make lib run with refinement, before any table was written.
     - unit test ConstraintNextDecks.EdgeRoundSearchesEachPointAtItsOwnSlews
   * - B10
     - The pulse judge of the search measured the least GCLK between the 90% crossing and the start of the clock's fall with MIN, and a window shorter than a time step holds no sample, where MIN gives 0 and fails a good probe. Found by reading the search while the recheck was written.
     - medium
     - A window shorter than two steps is judged by its end sample, as the recheck does.
     - none: no test places a window under two steps, in the search or in the recheck
   * - B11
     - The Liberty constraint table reader took the first of a repeated index_1, index_2 or values without a word. Found by reading the reader while the recheck was written.
     - medium
     - A repeat is an error.
     - unit test ConstraintTableRead.RepeatedIndexOrValuesFails
   * - B12
     - A flip-flop's stored level is not set by its inputs. A trial deck of sdfxtp_1 with CLK, D, SCD and SCE at 0 put Q at 1.8 V at the operating point, so a delay state that starts there would judge its first settle sample against a guess.
     - medium
     - A cell with an ff group may leave the output out of a delay state's start. The state's first rising clock edge then stores the start value, unmeasured, and the sample before it is not judged. Each constraint state of a flop sets Q by a clock cycle in its prelude.
     - unit tests DescriptionFlop.FfStateMayLeaveTheOutputUnknown, DescriptionFlop.FirstEdgeFromAnUnknownOutputCannotBeMeasured, DelaySweepFlop.UnknownStartSkipsTheFirstSettleSampleOnly and DelaySweepFlop.OutputAtMidRailBeforeTheFirstEdgeIsNotJudged; the trial and make lib runs of Section 3
   * - B13
     - The input that the scan mux does not select is a side state of its own. In the trial of Section 3, sdfxtp_1 SCD rise setup with D at 0 needed up to 12.9 ps more (pass-fail) than with D at 1 at the 13 first-round points, so a search with one level of D would write the smaller value.
     - high
     - SCD tables are searched with D at both levels. D tables keep SCD at D's old level, because in the same trial SCD's level moved D setup (rise and fall) and D rise hold by no more than the 0.5 ps resolution at any of their 13 points.
     - the trial and make lib runs of Section 3; D fall hold with SCD at its other level was not searched in the trial
   * - B14
     - The reader of a committed cell took stray tables and keys, a negative count (which wrapped round), a slowest state that the arc does not have and a falling index, and the description took an empty ff or latch variable, a clocked_on that is no input and a signal_type against its pin's direction. Found by a probe program run against the reader while its tests were written.
     - medium
     - Each is an error that names the entry.
     - unit tests CommittedCell.StrayEntryFails, CommittedCell.CountOtherThanAWholeNumberFails, CommittedCell.SlowestStateOutsideTheArcFails, CommittedCell.IndexThatDoesNotRiseFails, DescriptionFlop.EmptyVariableFails, DescriptionFlop.ClockedOnOtherThanAnInputFails and DescriptionFlop.SignalTypeAgainstThePinDirectionFails
   * - B15
     - The report's kit reader stopped at the first timing group that matched pin, related pin and timing type, so a table in a second such group was read as missing, and a table in two groups was not refused. No kit cell of the study has two such groups. Found by reading the reader while the scan-enable finding was written.
     - low
     - Every matching group is read. The table is taken from the one group that holds it, and two groups holding it are an error.
     - unit tests KitTables.TableInTheSecondOfTwoTimingGroupsIsRead and KitTables.TableInTwoTimingGroupsFails
   * - T1
     - Read as one count limit a search, a warm-started point with a 100 ps bracket has 12 transients, pass-fail takes 10 of them, and pushout gets two and cannot even bracket dlclkp_2 GATE rise setup, where it lies 88 to 102 ps above pass-fail.
     - high
     - Each criterion counts its own probes against its own limit, widening steps plus ceil(log2(width / 0.5 ps)) plus 4 from its own bracket. The deck takes pushout's width when pushout's bracket first closes, before the probe that would narrow it, and probes known before the deck (a check's) count against neither. The pushout secant takes a bisection step after two steps that kept the same end, in place of the Illinois halving.
     - unit tests ConstraintSearchLog.CountLimitHoldsInEachPhase (one probe past each limit), ConstraintSearchLog.PushoutProbesDoNotSpendThePassFailLimit, ConstraintSecant.TwoStepsOnOneSideAreFollowedByABisection and ConstraintSecant.KnownEndsStartTheBracketAndSetItsLimit (the deck's loop run in ngspice on set margins); the make lib run of commit 22836f9 in Section 3, with no limit hit
   * - T4
     - The 600 CPU-minute target did not hold as counted: a table refined from 3 by 3 to 10 by 10 creates about 116 cells to check, a refined point after a miss over 3 ps takes 10 to 12 transients, and a round needs up to three model loads a state.
     - medium
     - A centre or edge is checked by a reference probe and four probes a state rather than searched, a cell that no split touched keeps its verdict, and a new grid point is searched from plus and minus 3 ps around its state's interpolated value with the check's probes as bracket ends. On rc_gate such a point took 7 probes against 18 for a cold search. The largest transient step was measured again by the step trial (doc/reports/search_step.md), which moved it from 4 ps to 1 ps and the search's CPU time up by a factor of about 2.7. In the run of the first cells an added point took 6.8 to 7.1 transients a state on hold tables, within the target of 8, but 9.9 to 13.7 on setups and pulse widths, above it.
     - unit tests ConstraintCheckRcGate.CheckProbesServeAsTheBracketEndsOfTheSearch, ConstraintStartBracket.*, ConstraintNextDecks.NewPointsStartFromTheirStateAndTheEdgeCheck and GridRefinerConstraint.UncheckedCellsKeepTheirVerdict; the make lib run of commit 22836f9 in Section 3 (transients a point and state per table); the step trial
   * - T2
     - The held history cannot set the stored value where the constrained pin gates capture (edfxtp_1 with DE low recirculates), and on sdfxtp_1 SCE fall hold the two histories would start from different stored values and be judged by different rows of the criteria table.
     - high
     - The stored value is part of the state and the same in both histories. Every setup and hold probe measures the output, and the storage nodes that the state names, where the earlier of the related and probed ramps starts, and a level more than 10% of VDD off the state's is an error that names the state and history, in the search and in the recheck alike. A state whose prelude cannot set its stored value sets it by an initial condition on those nodes (initial_condition), and has no prelude. dlclkp_2 names its latch output a_643_307. The scan cells stay in the one history in which their committed tables were searched until those tables are searched again, and no cell uses an initial condition yet.
     - unit tests ConstraintSearchLog.OutputAtTheWrongLevelBeforeTheSearchedEdgeFails, ConstraintSearchRcGate.WrongLevelBeforeTheSearchedEdgeFailsNamingTheState (ngspice, a wrong output and a wrong stored node in both histories), RecheckHistory.* (a state whose declared start level is wrong, run in ngspice, and the .ic lines), DescriptionConstraint.StoredLevelsAndTheirInitialCondition, ConstraintLayout.HeldHistoryStartsAtTheOldLevelWithNoEdgeBefore and ConstraintLayout.ChangedHistoryEndsTheOldValueBeforeTheEarlierRamp; the make lib run of Section 3; plan:constraints:history:scan_cells
   * - T3
     - Liberty carries only pushout, so a CI that reads every constraint table from lib/tt/ had no pass-fail value to recheck at v + 3 and v - 3 ps.
     - medium
     - Each committed results file carries both columns with the state and history of every value and each history's own values, and the reader refuses a file without any of them, naming the file and key. The recheck reads pass-fail from the results that the characteriser writes from it.
     - unit tests ConstraintCommitted.MissingOrGarbledEntryFails, ConstraintCommitted.TablesComeBackAsTheyWereWritten, ConstraintHistories.LargerHistoryIsWrittenAndEachIsKept and ConstraintLargest.LargerHistoryWinsInEitherOrderAndIsNamed; make check in CI
   * - T5
     - The CI recheck ran one deck a constraint timing group and initial condition, each loading the models, so its cost grew with the number of constraints. The CI budget had been set for 35 tables, and the review put the recheck of the 62 tables of six cells at 6 to 8.6 minutes on two cores.
     - medium
     - Each cell's recheck runs in one deck holding every constraint, table, point, state and history of the cell. Decks are split only where states need different initial conditions, because an .ic line holds for every transient of a deck. Every probe drives every input, a PWL vector is declared for each length that a probe uses, and the save list holds the output of every constraint and the stored nodes of every state, the only nodes that a measurement reads. The deck's own reader takes the log in the run, so that a garbled or missing echo names its probe with its constraint, and a table that names a constraint the cell lacks is refused. The full recheck cuts each of these decks into parts of at most 160 probes of whole table points. On two workers the largest cell's deck now sets the wall time. The recheck still includes nothing of the search.
     - unit tests RecheckCellDeck.ThreeConstraintsInOneDeckReadAsInDecksOfTheirOwn (ngspice, 30 probes of three constraints of rc_gate in one deck, each reading equal to that of the constraint's own deck), RecheckCellDeck.SourcesVectorsAndSaveListServeEveryConstraint, RecheckCellDeck.StatesOfDifferentInitialConditionsTakeADeckEach, RecheckCellDeck.ProbeListNamingAConstraintTheCellLacksFails, RecheckCellDeck.GarbledOrMissingEchoOfTheSecondConstraintNamesIt, RecheckCellDeckParts.* and RecheckCellDeckReport.SentenceGivesTheDecksAndWhy; the two check-constraints runs of Section 3 on the CI sample, 18 decks before and 4 after, with identical verdict rows
   * - B16
     - In the changed history of dlclkp_2 GATE rise setup at 0.01/0.01 ns, the latch output a_643_307 stood at 0.99 V where the probe began, because its keeper let it settle more slowly than the reference delay (CLK to GCLK, 135 ps) plus 100 ps after GATE fell. The first full run stopped on the start-level check.
     - high
     - The old-value edge keeps P + 100 ps from the earlier ramp with P no less than the first estimate of 0.6 ns, in the search and in the recheck. With it the same search gave 54.7 ps pass-fail with every start level right.
     - unit tests ConstraintLayout.ChangedHistoryEndsTheOldValueBeforeTheEarlierRamp, RecheckHistory.ChangedSetupSetsTheOldValueBeforeAnEarlierProbedEdge and RecheckPlacement.ChangedOldValueEdgeEndsBeforeTheRelatedAndTheProbedEdgeStart; the make lib run of Section 3
   * - B17
     - In the first run of the centre check (4 ps step, commit 5c1a200), dlxtn_2 D rise setup at 1/0.1325 ns in the changed history stopped with "the summary's 79.25 ps differs from the probes' 79.14 ps". A check probe had passed at 79.14 ps, above the window of plus and minus 3 ps around the state's own interpolated value, so the deck did not take it as a bracket end and closed its own bracket at 79.25 ps, while the reader took every known probe into the bracket.
     - high
     - The reader takes as bracket ends only the known probes that the deck took, by the same start_bracket rule, and holds every other known probe to the closed brackets, so that one that disagrees is an error naming it.
     - unit test ConstraintSearchLog.KnownProbeOutsideTheWindowIsHeldToTheBracketOnly; the make lib run of commit 22836f9 in Section 3
   * - B18
     - In the CI rehearsal of commit b4e5f50 the sign-off's rebuilt check failed on dlxtn_2 and dlclkp_2: the library that CI writes from the committed constraint tables listed its lu_table_templates in another order than the committed copy written from the search. The reader took each timing group's tables in name order (fall before rise) where the search takes rise first, and the refined grids now differ in size between the two tables, so their templates are two.
     - medium
     - The reader takes the tables in the order of the search, rise_constraint before fall_constraint.
     - unit test ConstraintCommitted.TablesComeBackInTheSearchOrder; the CI rehearsal of the final commit
   * - B19
     - In the CI rehearsal of commit ba16cfb the fault constraint_axes_swapped failed the sign-off: make check stopped on "values need one row an index_1 entry" at dlclkp_2 GATE rise setup (9 by 7) rather than missing on a value. The planted bug swapped the axes of each table's values and kept its index lines, which reads cleanly only on a square grid, and the refined grids are no longer square. A variant that swapped the index lines too stopped on "indices differ" against the results.
     - medium
     - The planted bug swaps the values of square tables alone and writes the others as searched. Its header says so. The recheck's structural errors stay errors.
     - the [[fault]] constraint_axes_swapped of signoff/nodelle.toml in the CI rehearsal of the final commit; ``make lib SAMPLE=ci SEARCH_AGAIN=`` and ``make check`` on a patched copy, which missed on dlxtn_2 D fall hold pushout
   * - B20
     - Every round searched and checked both histories of the old value, although a history that lies more than 1 ps below the other at all nine kit grid points sets none of them, so each later round of a setup, hold, recovery or removal table cost twice the decks it needed. Dropping such a history leaves its values absent at every point added later, and a reader that took an absent value as 0 would put a false history spread in the report or a false sum of setup and hold.
     - medium
     - After a table's first round, a history whose largest value over the states lies more than 1 ps (drop_margin) below the other's at every kit grid point, in pass-fail and in pushout alike, is dropped, and the later searches, centre and edge checks and the search of failing centres build decks for the kept history only. The table records the history, its least margin and where it lay, and tt.json and the committed results carry it. The dropped history's values stay at the kit grid points and are null elsewhere. Every reader refuses a null in a history that was not dropped or at a kit grid point, and the sum of setup and hold is formed only where both tables searched the history. ``make check-full`` still rechecks a written table in both histories, because it takes them from the table's list of histories, which keeps the dropped one. No ``make lib`` run has used the drop yet.
     - unit tests ConstraintHistoryDrop.* (1.01 and 0.99 ps, either history lower in either order, lower in pass-fail alone, a missing first-round value, the decks of every later step counted, the round trip of both results files with absent values and garbled ones); ConstraintHistories.LargerHistoryIsWrittenAndEachIsKept
   * - B21
     - A point that refinement adds ran its reference probe again, though the centre or edge check that found it had run the same probe at the same slews, in the same state and history. The reference is the longest transient of a search, because its data edge lies 2 ns from the clock edge, so every added point paid for it twice in every state and history.
     - medium
     - The search deck takes the check's reference probe where its state and history holds one at the same point, sets the reference delay, margin and verdicts from it and runs no transient for it. It echoes the probe as its probe 0 marked from=check, so that the log shows which reference the point used. The deck refuses a reference from another point, state, history or layout, and the reader fails where a point that holds one runs its own or echoes other values, and where a point that holds none echoes one. Transient counts take in only the probes that ran. The taken delay has the six significant digits of the check's echo, so P and the margins of later probes can differ from those of a search that runs its own in the sixth digit. On three points of rc_gate every offset, verdict and value was the same either way, and one probe's margin was -0.0999996 against -0.1.
     - unit tests ConstraintCheckRcGate.ReferenceTakenFromTheCheckSearchesAsTheOneRunAgain (ngspice, rc_gate setup held, hold fall changed and hold rise standing at 0.05/0.05 ns: 7, 5 and 7 transients with the reference run again, 6, 4 and 6 with it taken), ConstraintCheckRcGate.DeckRefusesAKnownReferenceThatIsNotThePoints, ConstraintSearchLog.TakenAndRunReferencesReadInOneDeck, ConstraintSearchLog.KnownReferenceRunAgainOrMissingFails, ConstraintSearchLog.TakenReferenceWhereNoneIsKnownFails, ConstraintSearchLog.GarbledTakenReferenceFails, ConstraintSearchLog.ReferenceOfAnotherPointFails, ConstraintSearchLog.GarbledKnownReferenceFails, ConstraintSearchLog.StandingReferenceWithoutDelayIsTaken, ConstraintNextDecks.NewPointsStartFromTheirStateAndTheEdgeCheck and ConstraintNextDecks.TakenReferenceIsNoTransientOfTheSearch; no ``make lib`` has run with it

   * - B22
     - In the ``make lib`` run of commit 68d01b4 on 8 cores the wall time was 1.22 times the CPU time over the cores, past the 1.15 of the shared architecture, Section 15. Each refinement round ran the decks of every table and delay arc as one batch and advanced no table before the last deck of the batch had ended, so the longest search deck of a round left the other workers idle.
     - medium
     - The workers take their jobs from one queue of groups, one group a step of a table, the sweeps of a delay arc's round, their repeat at twice the spacing, a cell's research points or a capacitance sweep. When the last job of a group ends, its table or arc takes the results and queues its next step at once while the other decks run. Constraint steps, research points and capacitance sweeps lead the queue and the delay sweeps follow, so the first round starts in the order of the batch. Each table and arc runs the same decks as before and reads them in the same order, so the results, the cache entries and each table's messages are those of the batch loop. Only the start times of the jobs, the worker folder that runs each, and the order of the progress lines of different tables can differ. After a failure no job starts and no table takes a step, and the failure of the job queued first is thrown once the running jobs have ended. The wall time of a full ``make lib`` with the queue has not been measured, so the figure stands as plan:budget:wall_time in signoff/pending.
     - unit tests JobQueue.SecondGroupsNextStepStartsBeforeTheFirstGroupsLongJobEnds, JobQueue.ResultsReturnToTheirGroupInJobOrder, JobQueue.LeadGroupsStartAheadOfPlainGroupsQueuedBefore, JobQueue.FailedJobStopsTheQueueAndIsNamedOnceTheRunningJobsEnd, JobQueue.TwoFailuresNameTheJobQueuedFirst and JobQueue.DoneThatThrowsStopsTheQueue (the first of these failed on a scratch edit that took ended groups only once the queue stood idle, as the batch loop did; not committed); the two runs of dlxtn_2 in Section 3 that name B22
   * - B23
     - A flop's prelude clock pulse stores the level of the constrained pin, which is its old level in the held history and its new level in the changed one. sdfxtp_1's setups could therefore keep their stored value from the prelude only in the held history, and its holds only in the changed one. Setting the value by .ic in every history instead moved sdfxtp_1 setups by up to 6.6 ps against the prelude, while holds did not move, because the clock pulse leaves charge in the master's feedback that the operating point does not.
     - high
     - A state's ``initial_condition`` names the one history in which .ic sets its stored levels, and the prelude runs in the other (``true`` keeps .ic in every history with no prelude). sdfxtp_1's setups take .ic in the changed history and its holds in the held one. The recheck puts the two histories of such a state in decks of their own, because an .ic line holds for every transient of a deck. The trial and its figures are in the constraint probe-time report (Constraint probe time, Sections 2 and 3).
     - unit tests DescriptionConstraint.InitialConditionInOneHistoryKeepsThePreludeInTheOther, DescriptionConstraint.StoredLevelsAndTheirInitialCondition, ConstraintInitialCondition.PreludeRunsInOneHistoryAndInitialConditionInTheOther and RecheckCellDeck.InitialConditionOfOneHistorySplitsItsStateByHistory; the research runs of the probe-time trial at commits 03a1ddd and 4816220, in which the searches that keep the prelude equalled the baseline
   * - B24
     - README Section 4 gave the clock gates' CLK to GCLK tables one state, and sdfxtp_1's and sdlclkp_4's left-out constraint tables as written.
     - low
     - The rows name every state and the written tables.
     - the committed results files, read

2 Delay tables
==============

Delay and slew tables start from the kit's index lines for each arc, and are refined by the grid refiner that constraint tables share. The centre of every grid cell is simulated and compared with bilinear interpolation of its corners. Where a centre misses by more than 2.5% or 1 ps, whichever is larger, the four edge midpoints of that grid cell are simulated, and each axis whose linear interpolation misses along an edge gains the interval's midpoint. Both axes gain it where neither edge alone misses. This repeats for at most three rounds and 12 points an axis, and the grid after the last round is checked again. The unit test RefineReplay.DelayArcsKeepTheirCommittedGrids replays the shared refiner on the points that a run simulated and holds its grids to those committed at commit 1817fa5, before the refiners were merged.

3 Runs
======

The runs below give the figures that the findings rest on. Times are wall times. The first four are from build step 1; the rest are from the constraint search of build step 2.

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
   * - ``make lib`` on 8 cores with an empty run cache, at commit f0f4dcf
     - 4 min 53 s (30.8 CPU minutes), 18 decks: 8 constraint searches, 2 capacitance and 8 delay sweeps; the 8 constraint tables took 1387 CPU s together (123 to 233 s a table) and 1470 transients over 112 searched points (13.1 a point, 9.9 to 15.9 a table), one model load a table; every table left out, 7.5 to 23.6 ps off the bilinear value between grid points (Q1, Q4, R5)
   * - ``bash .ci/run`` under ``taskset -c 0,1`` with an empty HOME, in a clean clone of commit beb4ab2
     - 25 min 13 s in all (46.5 CPU minutes), with a cold compiler cache; 305 unit tests passed; 18 decks simulated on 2 workers; the fault copies took 126 s; SIGNOFF PASS, kit median 1.73% for the extracted dlclkp_2 and 17.74% for the plain dlxtn_2; under the 40 minutes of the sample rule, so CI rebuilds both cells whole
   * - ``signoff run signoff/nodelle.toml`` on the library of that run, at commit beb4ab2
     - SIGNOFF PASS: rebuilt 2 of 2, liberty 10 of 10 (its note lists setup and hold of D and GATE as left out), reference 2 of 2, logic 2 of 2, arcs 28 of 28, faults 2 of 2
   * - ``nodelle check-constraints`` in a scratch copy whose gate between grid points was lifted to 1 ns, so that all 8 tables were written; not committed
     - the independent recheck held all 16 grid-point columns (v at the search's own value) and 13 of 16 off-grid columns, and missed the 3 where the search had put the bilinear value 2.7 to 3.4 ps off (dlxtn_2 D rise setup, both columns, and D rise hold, pushout); its reference delays equalled the search's to 0.001 ps (276.246, 489.539 and 134.264 ps)
   * - one search deck of each of dlxtn_2 D fall setup, dlclkp_2 GATE rise setup and dlclkp_2 GATE fall hold, cut to its first point and run at a largest step of 1 and 4 ps (the first also at 8 ps), on the working tree before commit 4fa1c83; not committed
     - at 4 ps every value lay within 0.05 ps of its value at 1 ps (for example 147.502 against 147.498 ps), and a dlclkp_2 probe took 0.37 s against 0.96 s; at 8 ps the dlxtn_2 value moved by 0.31 ps. The model load alone took 12.5 s
   * - ``make lib`` on 8 cores with an empty run cache, at commit 4fa1c83
     - 12 min 42 s (68.3 CPU minutes), 67 decks. The 11 constraint tables took 3622 CPU s (dlxtn_2 1477, dlclkp_2 2146): 103 to 125 searched points and 286 to 519 CPU s a setup or hold table, 13 points and 44 to 191 CPU s a pulse width, 9.2 to 15.1 transients a point and state, 3 to 7 model loads a state. Refinement ended on 7 by 7 grids (7 points for a pulse width); dlxtn_2 D fall hold was written (1.8 ps), and the other 10 tables missed by 2.9 to 8.3 ps (R5, Q4)
   * - ``make check-full`` on 8 cores with an empty run cache, at commit 4fa1c83
     - 6 min 41 s (44.7 CPU minutes) at a 1 ps step: 449 points, 85 of the written table (49 grid points and 36 centres) and 364 grid points of the 10 tables left out, both columns and every state, with 0 misses
   * - the faults constraint_axes_swapped and pulse_width_fifty_percent, each applied to a scratch copy of the working tree that became commit 4fa1c83, with its run cache, built as signoff/nodelle.toml gives and checked with ``make check``; not committed
     - the swapped axes put -129.688 ps at dlxtn_2 D fall hold (0.01, 1.5 ns), where -393 ps was searched, and -377.870 ps at the off-grid point (1.15, 1.35 ns); v - 3 ps passed in every state at both. The 50% rule found 104.688 ps (pass-fail) and 105.000 ps (pushout) for the dlclkp_2 CLK high pulse at 0.01 ns, where the committed value is 131.3 ps; v + 3 ps failed in state 'GATE held 1' in both columns
   * - ``bash .ci/run`` under ``taskset -c 0,1`` with an empty HOME, in a clean clone of commit d3c9d8d, on the CI sample (dlclkp_2's constraint tables read from lib/tt/)
     - 33 min 13 s in all (60.3 CPU minutes), with a cold compiler cache; 416 unit tests passed; 38 decks simulated on 2 workers; make check rechecked 12 points of 11 tables with 0 misses; the four fault copies took 145 s; SIGNOFF PASS (rebuilt 2 of 2, liberty 10 of 10, reference 2 of 2 with kit medians 1.73% extracted and 17.74% plain, arcs 29 of 29, logic 2 of 2, faults 4 of 4)
   * - one deck of sdfxtp_1 with CLK, D, SCD and SCE held at 0 and its operating point printed, run in a scratch folder; not committed
     - Q at 1.8 V, a stored 1 with D at 0 (B12)
   * - two runs of ``nodelle characterise`` on sdfxtp_1 and sdlclkp_4 in a scratch copy of the working tree before commit ac5aadb, with refinement cut to one round; the first searched D's tables with SCD at both levels and was stopped after its first six decks, the second searched SCD rise setup with D at both levels and was stopped once its first round had been read; not committed
     - the first round of all 43 decks of the second run ran without an error; a sdfxtp_1 probe took about 1 s at the 4 ps step, and a first-round point 11 to 21 probes. SCD's level moved D setup (rise and fall) and D rise hold by at most 0.4 ps at all 13 points of each. D at 0 needed up to 12.9 ps more SCD rise setup than D at 1 under pass-fail (357.8 against 344.9 ps at related 0.01 ns and constrained 1.5 ns) and up to 8.4 ps more under pushout (B13)
   * - ``make lib`` on 8 cores with an empty run cache, at commit ac5aadb, all four cells
     - 1 h 17 min 25 s (572.3 CPU minutes: 33655 s user, 681 s system), 275 decks. The 35 constraint tables took 29208 CPU s (sdfxtp_1 19898, sdlclkp_4 5227, dlclkp_2 2424, dlxtn_2 1659) and 51889 transients over 4016 point and state pairs, 12.9 a pair (sdfxtp_1 13.7, sdlclkp_4 11.9); a sdfxtp_1 table took 328 to 3109 transients. Every setup and hold table ended on 7 by 7 and every pulse width on 7 points. Written: sdfxtp_1 SCD fall setup (-2.2 ps), sdlclkp_4 GATE rise hold (-2.4 ps) and dlxtn_2 D fall hold (+1.8 ps); the other 32 missed by 2.6 to 10.6 ps. dlxtn_2 and dlclkp_2 came out equal to their copies of commit 4fa1c83 but for the banner (R5, Q4, B13)
   * - ``make check`` on that library, run by ``make commit-lib``
     - 35 tables of 4 cells rechecked at 38 points, both columns and every state, with 0 misses; pin capacitance by RC delay between -5.6% and -18.6% of charge over swing (sdfxtp_1 CLK the furthest, bound 20%)
   * - ``signoff run signoff/nodelle.toml`` on the library of that run, in the working tree of commit 59d8cec (documents not yet committed)
     - SIGNOFF PASS: rebuilt 2 of 2, liberty 16 of 16, reference 2 of 2, arcs 54 of 54, logic 4 of 4, faults 5 of 5 in 240 s. Kit median 2.64% over 420 entries for the extracted pair (sdfxtp_1 furthest, 4.54%) and 13.58% over 824 entries for the plain pair (dlxtn_2 furthest, 17.7%); by cell, from the delay and slew rows of its reference.tt.csv, dlclkp_2 1.73% and sdlclkp_4 11.64%. In the fault sce_toggles_scd the patched search put 742.969 ps (pass-fail) and 761.819 ps (pushout) at sdfxtp_1 SCE rise setup (0.01, 1.5 ns), which is SCD's fall setup there (742.969 and 761.847 ps committed), where the committed SCE value is 366.406 and 416.477 ps; v - 3 ps passed in both states, so ``make check`` missed on both columns (R7)
   * - ``bash .ci/run`` under ``taskset -c 0,1`` with an empty HOME, in a clean clone of commit 0225004, on the CI sample (sdfxtp_1 and sdlclkp_4 read whole from lib/tt/, dlclkp_2's constraint tables read)
     - 40 min 51 s in all (74.3 CPU minutes), with a cold compiler cache, while ``make check-full`` ran on the other six cores for its first 27 minutes; 463 unit tests passed; 38 decks simulated on 2 workers; make check rechecked 38 points of 35 tables of 4 cells with 0 misses; the five fault copies took 367 s; SIGNOFF PASS (rebuilt 2 of 2, liberty 16 of 16, reference 2 of 2 with kit medians 2.64% extracted and 13.58% plain, logic 4 of 4, arcs 54 of 54, faults 5 of 5)
   * - the full recheck of sdfxtp_1 and sdlclkp_4 on the library of commit ac5aadb, on 6 cores beside CI: a run of ``make check-full`` stopped after 45 of its decks, then ``nodelle check-constraints --full`` on the two cells, which took those 45 from the run cache; not committed
     - 1080 points of 24 tables, both columns and every state, at a 1 ps step, with 0 misses: 170 points of the 2 written tables (49 grid points and 36 centres each) and 910 grid points of the 22 tables left out. The second run took 49 min 42 s wall, 16 min of it paused while CI ran, and 194 CPU minutes. dlxtn_2 and dlclkp_2 were not rechecked again, because their tables equal those that check-full held at commit 4fa1c83
   * - one search deck a point of dlxtn_2 D rise setup and D rise hold and dlclkp_2 GATE rise setup at (0.01, 1.5 ns), in each history, on the working tree before commit 1a2b4a4; not committed
     - dlxtn_2 D rise hold -171.88 ps held and -167.97 ps changed, D rise setup 172.27 ps held and 168.36 ps changed (pass-fail); dlclkp_2 GATE rise setup with CLK high 2 ns 228.91 ps held and 225.78 ps changed (pass-fail), 323.61 and 324.45 ps (pushout)
   * - the first ``make lib`` of dlxtn_2 and dlclkp_2 with both histories, before the placement floor of B16, on the working tree before commit 1a2b4a4
     - stopped after 6 min 30 s on the start-level check at dlclkp_2 GATE rise setup 'enable' (changed), at (0.01, 0.01 ns); the deck printed the latch node a_643_307 at 0.993 V where the probe began
   * - ``make lib`` on 6 workers with an empty run cache, at commit 1a2b4a4, dlxtn_2 and dlclkp_2 searched and sdfxtp_1 and sdlclkp_4 read whole
     - 28 min 51 s (148.6 CPU minutes: 8695 s user, 221 s system), 109 decks. The constraint tables of dlxtn_2 took 2968 CPU s and those of dlclkp_2 5391 CPU s. Of the 11 tables only dlxtn_2 D fall hold is written (1.8 ps), and the misses of the others are those of signoff/pending. ``make commit-lib`` then served all 109 decks from the cache
   * - ``make check`` on that library, run by ``make commit-lib``
     - 35 tables of 4 cells rechecked at 38 points, both columns and every state and history, with 0 misses
   * - ``nodelle check-constraints --full`` (the command of ``make check-full``) on dlxtn_2 and dlclkp_2 alone, on 6 workers, on the library of commit 1a2b4a4
     - 14 min 6 s (80.0 CPU minutes), 63 decks at a 1 ps step: 449 points of 11 tables, both columns and every state and history, with 0 misses (85 points of the written table, 364 grid points of the 10 left out). sdfxtp_1 and sdlclkp_4 were not rechecked in full again
   * - the GATE rise setup and GATE fall hold searches of dlclkp_2 at the 9 kit grid points with CLK falling P + 100 ps after its rise, in each history, in a scratch folder on the working tree of commit 1a2b4a4; not committed
     - at (0.01, 1.5 ns) GATE rise setup pass-fail is 243.36 ps held and 241.41 ps changed, against 228.91 and 225.78 ps with CLK high 2 ns; GATE fall hold pass-fail is -542.97 ps held and -535.55 ps changed
   * - ``bash .ci/run`` under ``taskset -c 0,1`` with an empty HOME, in a clean clone of commit 68d01b4, on the CI sample (every constraint table read from lib/tt/, five points searched again)
     - 21 min 27 s in all (39.4 CPU minutes), with a cold compiler cache: make test 349 s (516 unit tests passed), make SAMPLE=ci 292 s (each of the five points within 1 ps of its committed value in both columns, the largest difference 0.30 ps of pushout at dlxtn_2 D rise setup), make check 376 s (38 points of 35 tables in every state and history, 0 misses), signoff run 270 s of which the five fault copies took 255 s; SIGNOFF PASS
   * - ``make lib`` on 8 cores with an empty run cache, in a clean clone of commit 68d01b4, dlxtn_2 and dlclkp_2 searched and sdfxtp_1 and sdlclkp_4 read whole
     - 22 min 57 s (150.8 CPU minutes: 8824 s user, 222 s system), 109 decks, so wall time is 1.22 times CPU over 8 cores. The constraint tables of dlxtn_2 took 2936 CPU s and those of dlclkp_2 5523 CPU s. Both results files equal the committed ones apart from the line that names the commit
   * - ``nodelle check-constraints`` with the arguments of ``make check`` on 2 workers, on the CI sample built by ``make SAMPLE=ci JOBS=2 cells`` at commit 1817fa5 (every constraint table read from lib/tt/), once with the program of commit 1817fa5 and once with that of the commit that adds T5, each with an empty run cache and run folder of its own; not committed
     - before: 18 decks, so 18 model loads, in 7 min 23 s (879 CPU s: 861 user, 18 system); after: 4 decks, one a cell (sdfxtp_1 130 probes, sdlclkp_4 60, dlclkp_2 55, dlxtn_2 60), in 5 min 35 s (641 CPU s: 630 user, 10 system). Both rechecked 38 points of 35 tables in every state and history with 0 misses, and the 201 table rows of the two reports, with every probe's verdicts and D_ref, are identical (T5)
   * - ``make check JOBS=2`` with the program of the commit that adds T5, on the same sample
     - 7 min 10 s (738 CPU s) with the rebuild of the program and the pin capacitance check; the recheck ran 4 decks and its 201 table rows equal those of the run before the change
   * - the dlxtn_2 deck of the run after the change (60 probes) run alone by ngspice with and without its save line, and the sdfxtp_1 deck cut to an operating point; not committed
     - 69.2 s with the save line and 79.6 s without, with identical echo lines; loading the models and the sdfxtp_1 netlist and solving the operating point took 6.1 s
   * - the step trial: fifteen points of dlxtn_2 and dlclkp_2 (five setup, five hold, five pulse width) searched again in every state and history at steps of 0.5, 1, 2, 4 and 8 ps, at commit 2abdf92 on 3 workers (doc/reports/search_step.md)
     - at 2 ps the dlclkp_2 CLK low pulse at 1.5 ns moved by 0.64 ps in pushout, with final brackets that do not overlap those at 1 ps; at 4 ps the worst point moved by 0.62 ps and at 8 ps by 1.25 ps; 0.5 ps stayed within 0.08 ps of 1 ps. The search took 953 CPU s at 1 ps against 356 s at 4 ps. The chosen step is 1 ps (T4)
   * - ``make lib`` on 8 cores with an empty run cache at commit 5c1a200 (4 ps step), with sdfxtp_1 and sdlclkp_4 read whole, on a machine shared with two other runs; not committed
     - stopped after 32 min in the search of round 2 on the known-probe mismatch of B17
   * - ``make lib`` on 8 cores with an empty run cache at commit 22836f9 (1 ps step), with sdfxtp_1 and sdlclkp_4 read whole
     - 63 min 22 s (414 CPU minutes: 24,316 s user, 519 s system), 226 decks. All 11 constraint tables of dlxtn_2 and dlclkp_2 written, every centre of the final grids passing: setup and hold grids of 7 by 6 to 9 by 7 after two to four rounds, pulse widths on 10 points after three. Transients a searched point and state: 11.2 to 21.5 on the kit grid, 6.8 to 7.1 on the added points of the four hold tables, 11.4 to 13.7 on those of the setups and pulse widths. 16 to 124 centre and edge checks a table; 189 to 4649 CPU s a table (T1, T4, R5). The delay tables equalled those of commit 1817fa5 to the last digit. ``make commit-lib`` at commit 0d64bc8 wrote lib/tt/ from the same decks, served by the run cache
   * - ``nodelle check-constraints --full`` on dlxtn_2 and dlclkp_2 with 6 workers and an empty run cache, on the tables of that run, at commit b4e5f50
     - 23 min 22 s (134 CPU minutes) for 49 decks: 776 points, every grid point and every centre of the 11 written tables, both columns and every state and history, with 0 misses
   * - ``nodelle characterise`` on 2 workers on dlxtn_2 with its GATE_N low pulse width as the only constraint (d_setup and d_hold taken out of a scratch copy of its description), with the program of the commit that adds B22 and an empty run cache, then from the filled cache with that program and with the program of commit 03a1ddd, in a scratch folder; not committed
     - 7 min 39 s (832 CPU s: 813 user, 19 system), 19 decks; the table was written on 10 points after 3 rounds with every centre passing, and its steps ran while the delay sweeps of the first round were still running. Both programs then served all 19 decks from the cache, and their tt.lib, tt.json, results.json, report.md and standard output are byte-identical. The run that simulated differs from them only in the CPU seconds and the cache flags of the table's states (B22)
   * - the same with the whole description, dlxtn_2's constraint tables read from lib/tt/ and d_setup rise_constraint 0/last and gate_n_low fall_constraint 0 searched again; not committed
     - 1 min 10 s, 4 research decks simulated and 3 sweeps from the cache, both points within 1 ps of the committed values (the largest difference 0.32 ps, d_setup pass-fail). Both programs then served all 7 decks from the cache, with byte-identical outputs and standard output, which also equal those of the run that simulated (B22)
   * - the probe-time trial: seven points of sdfxtp_1 (D, SCD and SCE setup and hold, CLK high pulse) searched again in every state, 1 ps step, 2 workers a run, with the stored value set by the prelude, by .ic, and by .ic with a probe ending at the last 50% crossing plus P plus 100 ps, at commit 03a1ddd; then both histories at commit 4816220 on 4 workers
     - a sdfxtp_1 setup probe of 4.66 ns is 5171 time points at about 0.3 ms each, 26% of them in the prelude and 20% in the settle tail; .ic in place of the prelude moved setups by up to 6.6 ps and left holds unchanged (B23); the short tail moved hold pass-fail by up to 79.4 ps; 474, 433 and 367 CPU s for 190, 193 and 186 transients (Constraint probe time)
   * - the tolerance trial: the fifteen points of the step trial at largest steps of 4, 8 and 16 ps with trtol from 1 to 1e-6, and a 0.5 ps fixed step, at commit 53d90e9 on 3 workers
     - no setting kept every value within 0.1 ps of the 1 ps fixed step; the closest, 16 ps with trtol 1e-5, moved two of thirty entries by 0.31 ps at 70% of the CPU time; about 285 CPU s a run does not depend on the step (Constraint search tolerance)
   * - ``make lib JOBS=6`` at commit 27715d1 with sdfxtp_1, dlxtn_2 and dlclkp_2 read whole, none of sdlclkp_4's decks in the run cache, on a machine that also ran the tolerance trial on 3 workers for the first 40 minutes
     - 1 h 46 min 29 s (587 CPU minutes: 34,600 s user, 600 s system), 221 decks, so wall time is 1.09 times CPU over 6 workers. sdlclkp_4's constraint tables took 32,597 CPU s. Nine of its ten tables were written, on grids of 7 by 6 to 12 by 10 after three or four rounds, every centre of each final grid passing; its CLK low pulse stopped at 12 points with one centre failing, searched 3.0 ps from the linear value (pass-fail at 0.02531 ns). The changed history was dropped after the first round from GATE fall setup and SCE fall setup, and the held history from SCE fall hold (B20). Transients a searched point and state: 11.3 to 19.8 on the kit grid and 5.6 to 12.6 on the added points, those of a table that dropped a history shared among its kept states (the run's own report had shared them among all states)
   * - ``nodelle check-constraints --full`` on dlxtn_2, dlclkp_2 and sdlclkp_4 with the program of commit 27715d1 on the tables of that run, the first two cells served by the run cache of the b4e5f50 recheck
     - 0 misses at 1730 points, every grid point and centre of 21 tables (954 points of sdlclkp_4, with its left-out CLK low pulse at its 12 grid points). A first attempt on 8 workers stopped after about 30 minutes, because a second nodelle run was started on the same runs folder and overwrote its logs; the second attempt, on 6 workers with a folder of its own, took 19 min 55 s (98 CPU minutes), served 87 decks from the cache and simulated 22
   * - ``bash .ci/run`` under ``taskset -c 0,1`` with an empty HOME, in a clean clone of commit 187f995, with no other run of this session beside it
     - 31 min 33 s in all (58.3 CPU minutes user): make test 380 s (610 unit tests passed), make SAMPLE=ci 291 s, make check 509 s, signoff run 713 s of which the five faults took 693 s; SIGNOFF PASS, within the 40 minutes of the shared architecture, Section 15, though the fault copies are past their 7 minutes (plan:budget:fault_copies). The rehearsal of commit caffbfa had taken 44 min 51 s

The transients of each delay table, summed over its side states, are given below from the ``make lib`` run at commit f0f4dcf. The kit grid count holds the 49 grid points and 36 centres of each state.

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
