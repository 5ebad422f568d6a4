# Nodelle

Nodelle characterises sequential and clock-gating cells of sky130_fd_sc_hd with ngspice and writes Liberty that OpenSTA and Yosys read. The simulated library is the reference for a study of how far four textbook delay estimates carry on the same arcs, stage by stage. Every number in the library comes from the project's own ngspice runs. The kit's Liberty is read for its header and its index grids, and its constraint values are set beside the project's own in the reports, never written.

## 1 Set-up and use

Two commands do all set-up on a fresh machine of this project's kind, run as root from the project root with `PDK_ROOT` set.

| Command | What it does |
|---|---|
| `make` | installs the missing Debian packages, builds `nodelle`, reads the corner, cuts and extracts the netlists, characterises the cells and writes build/lib/tt/nodelle_tt_025C_1v80.lib |
| `make test` | installs the missing Debian packages, builds `nodelle` and its unit tests, and runs them with ctest |

The other targets are given below.

| Target | What it does |
|---|---|
| `make check` | own checks on the library that `make` wrote: pin capacitance by a second method, and every written constraint table rechecked at +3 and -3 ps at two points; it fails if there is no library |
| `make check-full` | the constraint recheck at every grid point and every refinement centre of every written table, too long for CI |
| `make constraints-report` | build/reports/constraints.md from the per-cell results, the kit's values and both recheck reports |
| `make signoff` | `signoff run signoff/nodelle.toml`, the project's sign-off |
| `make commit-lib` | copies the per-cell libraries and results to lib/tt/ and the constraints report to doc/reports/ for commit, after a full run |
| `make clean` | removes build/ |

CI runs .ci/run, which calls `make test`, `make` and `make check` on the CI sample given in Section 7, prints signoff/pending and runs `signoff run signoff/nodelle.toml` whole.

## 2 Tools

The flow needs the tools below. The Debian packages are installed by scripts/install-deps, which `make` and `make test` call. The others come with the machine.

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| sky130A at `$PDK_ROOT` | models (libs.tech/combined), kit SPICE, kit Liberty header and index lines, kit LEF |
| `signoff` | the project's sign-off, and `signoff extract` for the C-only extraction of dlclkp_2 and sdfxtp_1 (by Magic) |
| g++, cmake, make, ccache | building `nodelle` (C++17, -O2) |
| toml++, nlohmann-json, fmt, CLI11, GoogleTest | libraries of `nodelle` and its tests |

`signoff` is the project's sign-off. It simulates the written library again in ngspice, reads it with OpenSTA and Yosys, compares it with the kit's tables and runs the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`, `SIGNOFF PARTIAL`, `SIGNOFF FAIL` and `SIGNOFF ERROR` are not.

## 3 Flow

The flow is one C++ program, `nodelle`, driven by make. Its stages are listed below in the order in which data flows.

| Stage | Command | Reads | Writes |
|---|---|---|---|
| Corner | `nodelle corner` | kit tt Liberty header and index lines, kit LEF | build/corner/tt.json |
| Netlists | `nodelle netlist`, `signoff extract` | kit SPICE, kit layout | build/netlists/, build/extracted/ |
| Characterisation | `nodelle characterise` | cells/*.toml, decks/*.sp, corner, netlists, kit Liberty (report only), committed results of the CI sample | build/cells/CELL/tt.lib, tt.json, results.json, report.md |
| Merge | `nodelle merge` | per-cell libraries | build/lib/tt/nodelle_tt_025C_1v80.lib |
| Open items | `nodelle pending` | signoff/pending, per-cell results | nothing; fails on a missing or stale row |
| Capacitance check | `nodelle check-capacitance` | per-cell libraries | build/checks/capacitance.md |
| Constraint recheck | `nodelle check-constraints` | per-cell libraries and results | build/checks/constraints.md, and with `--full` build/checks/constraints-full.md |
| Constraints report | `nodelle constraints-report` | per-cell results, kit Liberty, both recheck reports | build/reports/constraints.md |

Decks are generated from the templates in decks/. A sweep is one deck that loads the models once and walks its points with `alter`, `tran` and `meas` in a `.control` loop. Workers run one ngspice each in their own folder (build/runs/wNN), started with `-n` so that no `.spiceinit` is read, and print a line to stderr as each deck ends. The workers share one queue, and each constraint table and delay arc adds its next step to it as soon as its own decks have been read, so a long search deck holds only its own worker. Constraint steps lead the queue. Results are cached in build/cache under the SHA-256 of the deck text, the netlist, the ngspice version line and the content of every model file that the deck loads, found by following the model library's `.lib` section and its includes.

## 4 Cells and arcs

The cells built so far are listed below. The other two cells of the study and the study itself stand in signoff/pending.

| Cell | Netlist | Delay arcs | Constraint arcs | Liberty groups |
|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtn_2 | kit SPICE, plain | D to Q (combinational, positive_unate, when !GATE_N), GATE_N to Q (falling_edge) | D against GATE_N, setup_rising and hold_rising; min_pulse_width of GATE_N low | latch, pg_pin |
| sky130_fd_sc_hd__dlclkp_2 | Magic extraction, C only | CLK to GCLK (combinational, positive_unate, slowest of the latch holding 1 through GATE and of GATE released while CLK is high) | GATE against CLK, setup_rising and hold_rising; min_pulse_width of CLK high and low | clock_gating_integrated_cell latch_posedge, clock_gate pin attributes, internal node M0, statetable, pg_pin |
| sky130_fd_sc_hd__sdfxtp_1 | Magic extraction, C only | CLK to Q (rising_edge, non_unate, slowest of four scan-mux states) | D, SCD and SCE against CLK, setup_rising and hold_rising; min_pulse_width of CLK high and low. Only SCD fall setup is written, and the other tables are left out (signoff/pending) | ff with next_state, test_cell with signal_type, pg_pin |
| sky130_fd_sc_hd__sdlclkp_4 | kit SPICE, plain | CLK to GCLK (combinational, positive_unate, slowest of the latch holding 1 through GATE, SCE or both and of GATE or SCE released while CLK is high) | GATE and SCE against CLK, setup_rising and hold_rising; min_pulse_width of CLK high and low. The CLK low pulse is left out (signoff/pending) | clock_gating_integrated_cell latch_posedge_precontrol, clock_gate pin attributes including clock_gate_test_pin, internal node M0, statetable, pg_pin |

A flip-flop's stored level is not set by its inputs at the operating point, so each CLK to Q state of sdfxtp_1 stores its start value with an unmeasured first clock edge, and each of its constraint states clocks the start value into Q in a prelude. The side states of the scan cells are given below. Every state of a table is searched at every point in every history of the old value (Section 5.1), and the largest value is written with the state and history that set it.

| Cell | Constraint | States |
|---|---|---|
| sdfxtp_1 | D setup and hold | SCE at 0, SCD at D's old level |
| sdfxtp_1 | SCD setup and hold | SCE at 1, D at 0 and at 1 |
| sdfxtp_1 | SCE setup and hold | D and SCD at opposite levels, both ways round, so that Q must take the newly selected input |
| sdfxtp_1 | CLK high and low pulse | D changed to 1 and to 0 before the pulse, SCE at 0 |
| sdlclkp_4 | GATE setup and hold | SCE at 0 |
| sdlclkp_4 | SCE setup and hold | GATE at 0 |
| sdlclkp_4 | CLK high and low pulse | as dlclkp_2, with SCE at 0 |

SCD's level moved D setup and hold by no more than the 0.5 ps resolution in a trial, where D's level moved SCD rise setup by up to 13 ps, so only the SCD tables carry both levels of the other input (design review, B13).

Each input carries rise_capacitance, fall_capacitance and their mean as capacitance, by charge over swing, and max_transition from the last slew index of the written tables that index it. Each output carries max_capacitance and max_transition from the last indices of its written delay tables.

## 5 Constraints

### 5.1 Search

Each constraint table is searched in every side state that it must serve, with 5 fF on the output. One deck (decks/constraint.sp, with one block of decks/constraint_point.sp a point) holds the search of the points of one round of a table in one side state, so a round costs one model load a state. Its `.control` block places the edges of each probe, runs it, judges it and picks the next offset, and echoes every probe. The judges follow the correct outcome of the event, as the table below gives.

| Outcome | Example | Pass-fail | Pushout |
|---|---|---|---|
| follow | dlxtn_2 D setup, GATE_N low pulse, every sdfxtp_1 setup, hold and pulse | output ends within 10% of its new rail | and its edge's delay is at most 1.10 times the reference delay |
| stand | dlxtn_2 D hold, dlclkp_2 GATE fall setup, CLK low pulse with GATE changed to 0 | output ends within 10% of its old rail, glitch below 50% of the swing | and glitch below 10% of the swing |
| pulse | dlclkp_2 GATE rise setup, CLK high pulse, CLK low pulse with GATE changed to 1 | GCLK's peak reaches 90% of VDD, and where it does so before the clock starts to fall it stays there until then | and its delay is at most 1.10 times the reference delay |

The old value of the constrained pin has a history, which is a side state of every setup and hold search. In the held history the pin stands at its old level from the operating point. In the changed history it starts at its new level, and an edge sets the old level, its ramp ending P + 100 ps before the earlier of the related and probed ramps, where P is the reference delay but no less than 0.6 ns. The floor is there because dlclkp_2's latch node, behind its keeper, was still at 55% of VDD 235 ps after GATE fell (design review, B16). The stored value is the same in both histories. Every setup and hold probe measures the output, and the storage nodes that the state names (dlclkp_2's latch output a_643_307), where the earlier of the related and probed ramps starts, and a level more than 10% of VDD from the state's is an error that names the state and history. Where a prelude cannot set a stored value without moving the constrained pin, an initial condition on those nodes sets it instead. `initial_condition = "changed"` (or `"held"`) names the one history in which .ic sets the value, and the prelude runs in the other, while `initial_condition = true` sets it by .ic in every history and allows no prelude. A flop's prelude clock pulse stores the constrained pin's level, which is the old level in the held history and the new level in the changed one, so a flop's setup takes .ic in the changed history and its hold in the held one (design review, B23). The prelude is kept wherever it can set the value, because .ic at the operating point moved sdfxtp_1 setups by up to 6.6 ps against a clock pulse 1.2 ns before (Constraint probe time, Section 3). The table below gives the histories that each cell is searched in.

| Cell | Histories | Related high phase in clock-gate setup and hold |
|---|---|---|
| dlxtn_2 | held and changed | none |
| dlclkp_2 | held and changed | CLK stays high 2 ns after its rising ramp ends |
| sdfxtp_1 | setups held, holds changed | none |
| sdlclkp_4 | held and changed | CLK stays high 2 ns after its rising ramp ends |

sdfxtp_1 keeps the one history in which its committed tables were searched until they are searched again, and signoff/pending lists this. With CLK falling P + 100 ps after its rise, a late but full GCLK pulse is cut by the fall and judged a failure, so pass-fail becomes a second delay limit. With the 2 ns high phase pass-fail asks whether GCLK pulses at all, and pushout whether it comes late. The pulse-width searches are the only probes whose clock high or low time is searched.

Every point starts with a reference probe with the data edge (or a pulse of at least 2 ns) far on the safe side, which gives the reference delay and must pass. A point that refinement adds takes that probe from a check that ran at the same point in the same state and history, where there is one, and does not run it again. The pass-fail boundary is then bisected to 0.5 ps, and the pushout boundary is found from there by a bracketed secant to 0.5 ps, which takes a bisection step once it has kept one end twice. A point of the kit grid starts from a bracket of plus and minus 50 ps around the neighbouring point's value. A point that refinement adds starts from plus and minus 3 ps around the state's interpolated value on the last whole grid, and the probes of the check that found it close either end where they lie inside that window. The unsearched data edge keeps the reference delay plus 100 ps clear of the related and probed edges. Edge times lie on a 2^-50 s grid and the largest transient step is 2^-40 s (0.909 ps), a power of two, because breakpoints at whole picoseconds with a step of exactly 1 ps ended runs with "timestep too small". The step is the largest power of two whose searched values stayed within 0.1 ps of those at 1 ps on fifteen points of dlxtn_2 and dlclkp_2 (doc/reports/search_step.md); at 2^-39 and 2^-38 s a point moved by 0.64 and 0.62 ps. The C++ side reads every probe and fails on a status other than clean, an outcome that is not monotonic in the offset, a bracket wider than 0.5 ps, or a count past its limit. Each criterion has its own limit from its own bracket, widening steps plus ceil(log2(width / 0.5 ps)) plus 4, and probes known before the deck count against neither.

A minimum pulse width is searched like a setup whose probed edge opens the pulse and whose related edge closes it, at the pin's own slew. A pulse narrower than its rail-to-rail ramp is probed as a runt with the same ramp rates whose 50% crossings stay w apart. Where GCLK must stand low after a CLK low pulse, it is judged from the closing edge's 50% crossing. Liberty's rise_constraint is the high pulse and fall_constraint the low pulse. The kit's values at 0.5 and 1.5 ns are exactly the ramp time, a full-swing floor, and are set beside the searched functional minimum in the report.

### 5.2 Refinement and writing

Delay and constraint tables share one grid refiner (src/characterise/grid_refiner.cpp), which takes the check of a grid cell as a parameter. Each table starts from the kit's index lines, in the order that the kit's template gives, and the centre of every grid cell is checked against bilinear interpolation of its corners (linear on a pulse width's one axis). Where a centre fails, the cell's four edge midpoints are checked against linear interpolation along their edges, and each axis that fails along an edge gains the interval's midpoint, both axes where neither edge alone fails. When more intervals ask for a point than an axis has room for, those asked for by the larger summed miss go first (a delay table measures its misses, a constraint check does not), then those asked for by more cells, then those at the smaller slews. A cell that no split touched keeps its verdict and is not checked again. The limits of each kind of table are given below.

| Table | Check of a centre or edge midpoint | Points an axis | Rounds |
|---|---|---|---|
| delay and slew | simulated, and within 2.5% or 1 ps of the interpolated value in every table | 12 | 3 |
| constraint | probed at the interpolated value v of each column plus and minus 2.5 ps in every state and history: v + 2.5 ps must pass that column's criterion in every state, and v - 2.5 ps must fail it in at least one | 12 | 5 |

A constraint check costs a reference probe and four probes a state. After a table's first round, a history whose largest value over the states lies more than 1 ps below the other's at every kit grid point, in both columns, is left out of the later rounds, and the table records the history and its least margin (design review, B20). `make check-full` still rechecks both histories. Each round of a constraint table runs up to three decks a state (the search of the new grid points, the centre check and the edge check), because the refiner needs every state's verdict before it picks midpoints. Each value is the largest over the table's side states.

A constraint table is written once every centre of its final grid passes its check, which bounds the written surface to 2.5 ps of every centre so that the recheck at +3 and -3 ps can hold it. A table that still fails at its limits is left out, its failing centres are searched in every state, and it stands in signoff/pending as model:CELL/CONSTRAINT/TABLE with the largest of those searched misses. Setup and hold of one edge are one boundary seen from both sides, so their sum at every point that both searched must not be below -0.5 ps, and a smaller sum is an error that names the point.

### 5.3 Recheck and reports

`make check` rechecks the constraint tables with code of its own (src/recheck/, which includes nothing from src/constraints/). A written two-axis table is checked at the grid point of the first related and the last constrained slew and at the off-grid point at 30% of the last related and 70% of the last constrained interval; a one-axis table at its first index and at 30% of its last interval. A table left out is checked at the grid point of the first related and the last constrained slew (a one-axis table at its first index), from its searched values in tt.json, and at no point off the grid. Each column's value v is run at v + 3 ps, which must pass in every state and history, and at v - 3 ps, which must fail in at least one. The recheck takes the histories of each table from tt.json and builds each history's stimulus with its own code. `make check-full` does the same at every grid point and every centre of a written table, and at every grid point of a table left out. build/cells/CELL/report.md and doc/reports/constraints.md give both criteria, the state and history that set each value, the refined grid, the transients, the kit's value at every kit grid point and both rechecks. For every table searched in both histories they give the spread between the histories (held less changed) at every kit grid point as a finding. Ahead of a cell's tables both reports give, from the same code, the largest spread of every setup and hold table with the kit grid point where it lies (a table searched in one history is named as such), and for a cell with SCE setup and hold, SCE beside the cell's other setups and holds against the same clock at every kit grid point, each the larger of its rise and fall tables, simulated (pushout) and in the kit.

## 6 Planted faults

The sign-off plants each fault below in a copy of the project, builds it and expects the named check to fail. The patches are in tests/faults/ and are never applied to the tree itself.

| Fault | Patch changes | Must fail |
|---|---|---|
| latch_d_to_q_from_gate_n | every output edge timed from the last clock-pin edge, so dlxtn_2 D to Q is timed from GATE_N | sign-off arcs check |
| capacitance_partial_swing | pin charge divided by the 20% to 80% swing, so capacitances are written 1/0.6 too large | `make check` |
| constraint_axes_swapped | the writer puts each value of a square setup or hold table at the other axis's slews (a table with more points on one axis is written as searched, because its swapped rows would not fit) | `make check`, on a value |
| pulse_width_fifty_percent | a pulse width's GCLK judged by a 50% crossing instead of 90% of VDD; the build searches dlclkp_2's CLK high pulse again at its first slew | `make check`, on that value |
| sce_toggles_scd | an SCE setup probe holds SCE at 1 and moves SCD instead; the build searches sdfxtp_1's SCE rise setup again at the grid point of the first related and the last constrained slew | `make check`, on that value |

## 7 CI sample

CI cannot rebuild every cell on two cores, so `make SAMPLE=ci` rebuilds a fixed sample and reads the rest from lib/tt/ (architecture, Section 13.3). Every constraint table of every cell is read from lib/tt/CELL.results.json, which carries both criteria with the state and history of every value. The sample is given below.

| Cell | In CI |
|---|---|
| sky130_fd_sc_hd__dlxtn_2 | delay tables and capacitances rebuilt, constraint tables read |
| sky130_fd_sc_hd__dlclkp_2 | delay tables and capacitances rebuilt, constraint tables read, extracted again |
| sky130_fd_sc_hd__sdfxtp_1 | read whole, extracted again |
| sky130_fd_sc_hd__sdlclkp_4 | read whole |

So that the search itself runs in every CI build, the points below are searched again in every state and history (`SEARCH_AGAIN`), and each must land within 1 ps, twice the resolution, of its committed value in both columns. A point that lands further away fails the build and names both values.

| Cell | Table | Point |
|---|---|---|
| dlxtn_2 | D rise setup, D fall hold | first related, last constrained slew |
| dlxtn_2 | GATE_N low pulse | first slew |
| dlclkp_2 | GATE rise setup | first related, last constrained slew |
| dlclkp_2 | CLK high pulse | first slew |

The recheck (`make check`) then covers two points of every constraint table of every cell in both criteria and every state and history. A cell read from lib/tt/ is written to build/cells/ from its committed results by the same writer. The sign-off holds each rebuilt cell to its committed copy (`[[rebuilt]]`). `make` with no SAMPLE rebuilds everything, and `make commit-lib` then writes the committed copies of the cells that it searched. `RESEARCH=CELL/CONSTRAINT/TABLE/I[/J]` searches one grid point of a committed table again and puts its values in the library, which the builds of the pulse-width and SCE faults use. The fault builds leave `SEARCH_AGAIN` empty, so that each is judged by its own check alone.

The committed tables of dlxtn_2 and dlclkp_2 come from `make lib` with sdfxtp_1 and sdlclkp_4 read whole, at commit 22836f9 with an empty run cache on 8 workers: 63 min 22 s and 414 CPU minutes for 226 decks, written to lib/tt/ by `make commit-lib` at commit 0d64bc8 from the run cache. `make check-full` on the two cells found 0 misses at 776 points. All 11 of their constraint tables were written, on grids of 7 to 9 points an axis (10 points for a pulse width) after two to four rounds. Those of sdlclkp_4 come from `make lib` with the other three cells read whole, at commit 27715d1 on 6 workers with none of its decks in the run cache: 1 h 46 min and 587 CPU minutes for 221 decks, of which its constraint tables took 543 CPU minutes. Nine of its ten constraint tables were written, on grids of 7 to 12 points an axis after three or four rounds, and its CLK low pulse stands in signoff/pending with a searched miss of 3.0 ps at its 12-point limit. `make check-full` on dlxtn_2, dlclkp_2 and sdlclkp_4 (the program of commit 27715d1) found 0 misses at 1730 points, 954 of them sdlclkp_4's. Those of sdfxtp_1 come from the run of the four cells at commit ac5aadb (1 h 17 min on 8 cores, 572 CPU minutes), searched before histories were. scripts/name-history added to its results file the history of each value, held for a setup and changed for a hold as those probes placed the old value, and changed no value.

## 8 Open items

signoff/pending lists every part of the specification that is not built yet and every arc left out of the library, one row each with its reason. It must be empty before a release is cut. doc/design_review.rst holds the design review as a table.
