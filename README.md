# Nodelle

Nodelle characterises sequential and clock-gating cells of sky130_fd_sc_hd with ngspice and writes Liberty that OpenSTA and Yosys read. The simulated library is the reference for a study of how far four textbook delay estimates carry on the same arcs, stage by stage. Every number in the library comes from the project's own ngspice runs. The kit's Liberty is read for its header, its index grids and nothing else.

## 1 Set-up and use

Two commands do all set-up on a fresh machine of this project's kind, run as root from the project root with `PDK_ROOT` set.

| Command | What it does |
|---|---|
| `make` | installs the missing Debian packages, builds `nodelle`, reads the corner, cuts and extracts the netlists, characterises the cells and writes build/lib/tt/nodelle_tt_025C_1v80.lib |
| `make test` | installs the missing Debian packages, builds `nodelle` and its unit tests, and runs them with ctest |

The other targets are given below.

| Target | What it does |
|---|---|
| `make check` | own checks on the library that `make` wrote (pin capacitance by a second method); it fails if there is none |
| `make signoff` | `signoff run signoff/nodelle.toml`, the project's sign-off |
| `make commit-lib` | copies the per-cell libraries to lib/tt/ for commit |
| `make clean` | removes build/ |

CI runs .ci/run, which calls `make test`, `make` and `make check`, prints signoff/pending and runs `signoff run signoff/nodelle.toml` whole.

## 2 Tools

The flow needs the tools below. The Debian packages are installed by scripts/install-deps, which `make` and `make test` call. The others come with the machine.

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| sky130A at `$PDK_ROOT` | models (libs.tech/combined), kit SPICE, kit Liberty header and index lines, kit LEF |
| `signoff` | the project's sign-off, and `signoff extract` for the C-only extraction of dlclkp_2 (by Magic) |
| g++, cmake, make, ccache | building `nodelle` (C++17, -O2) |
| toml++, nlohmann-json, fmt, CLI11, GoogleTest | libraries of `nodelle` and its tests |

`signoff` is the project's sign-off. It simulates the written library again in ngspice, reads it with OpenSTA and Yosys, compares it with the kit's tables and runs the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`, `SIGNOFF PARTIAL`, `SIGNOFF FAIL` and `SIGNOFF ERROR` are not.

## 3 Flow

The flow is one C++ program, `nodelle`, driven by make. Its stages are listed below in the order in which data flows.

| Stage | Command | Reads | Writes |
|---|---|---|---|
| Corner | `nodelle corner` | kit tt Liberty header and index lines, kit LEF | build/corner/tt.json |
| Netlists | `nodelle netlist`, `signoff extract` | kit SPICE, kit layout | build/netlists/, build/extracted/ |
| Characterisation | `nodelle characterise` | cells/*.toml, decks/*.sp, corner, netlists | build/cells/CELL/tt.lib, tt.json, report.md |
| Merge | `nodelle merge` | per-cell libraries | build/lib/tt/nodelle_tt_025C_1v80.lib |
| Open items | `nodelle pending` | signoff/pending, per-cell results | nothing; fails on a missing or stale row |
| Capacitance check | `nodelle check-capacitance` | per-cell libraries | build/checks/capacitance.md |

Decks are generated from the templates in decks/. A sweep is one deck that loads the models once and walks its points with `alter`, `tran` and `meas` in a `.control` loop. Workers run one ngspice each in their own folder (build/runs/wNN), and results are cached in build/cache under the SHA-256 of the deck text, the netlist, the ngspice version line and the model file list.

## 4 Cells and arcs

The cells built so far are listed below. The other four cells of the study, the constraints and the study itself stand in signoff/pending.

| Cell | Netlist | Arcs | Liberty groups |
|---|---|---|---|
| sky130_fd_sc_hd__dlxtn_2 | kit SPICE, plain | D to Q (combinational, positive_unate, when !GATE_N), GATE_N to Q (falling_edge) | latch, pg_pin |
| sky130_fd_sc_hd__dlclkp_2 | Magic extraction, C only | CLK to GCLK (combinational, positive_unate, latch holding 1) | clock_gating_integrated_cell latch_posedge, clock_gate pin attributes, internal node M0, statetable, pg_pin |

Each input carries rise_capacitance, fall_capacitance and their mean as capacitance, by charge over swing.

## 5 Planted faults

The sign-off plants each fault below in a copy of the project, builds it and expects the named check to fail. The patches are in tests/faults/ and are never applied to the tree itself.

| Fault | Patch changes | Must fail |
|---|---|---|
| latch_d_to_q_from_gate_n | every output edge timed from the last clock-pin edge, so dlxtn_2 D to Q is timed from GATE_N | sign-off arcs check |
| capacitance_partial_swing | pin charge divided by the 20% to 80% swing, so capacitances are written 1/0.6 too large | `make check` |

## 6 Open items

signoff/pending lists every part of the specification that is not built yet and every arc left out of the library, one row each with its reason. It must be empty before a release is cut. doc/design_review.rst holds the design review as a table.
