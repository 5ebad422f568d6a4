# Constraint search step

The constraint search runs every probe as a transient whose step, which ngspice also takes as its largest step, is the search step rounded down to a power of two seconds. The search step is set by `nodelle characterise --search-step PS` and is 4 ps by default. The shared architecture, Section 8.2, takes the largest power of two whose values stay within 0.1 ps of those at a 1 ps step at five points of each kind of table. This page records that trial, run at commit 2abdf92.

The chosen step is 1 ps, which ngspice runs as 2^-40 s (0.909 ps). At 2 ps two of the fifteen points moved by more than 0.1 ps, the larger by 0.64 ps. The product takes 1 ps as its default from the commit after the trial.

## 1. Conditions

Every run of the trial shared the conditions below.

| Item             | Value                                                                                      |
|------------------|--------------------------------------------------------------------------------------------|
| Program          | nodelle at commit 2abdf92, Release build                                                   |
| Cells            | sky130_fd_sc_hd__dlxtn_2 (kit netlist), sky130_fd_sc_hd__dlclkp_2 (C-only extraction)      |
| Committed tables | lib/tt/ results of both cells, searched at commit 1a2b4a4 with the 4 ps step               |
| Simulator        | ngspice-45, batch mode, one thread a run                                                   |
| Models           | sky130 combined model library, section `tt`, 25 C, 1.8 V                                   |
| Workers          | 3, one run folder each                                                                     |
| Machine          | 8 cores (Intel Xeon, 2.0 GHz), shared with other work, load average between 2 and 6 where read |

Each value given to `--search-step` was rounded down as below. The 1 ps step was read back from the `tran` line of a deck, and the time points of the dlclkp_2 clk_pulse fall search roughly double at every halving of the step (1623, 3179, 6315, 12575 and 25091 in its first transient from 8 ps down to 0.5 ps).

| `--search-step` (ps) | Transient step (s) | Transient step (ps) |
|---------------------:|-------------------:|--------------------:|
| 0.5                  | 2^-41              | 0.455               |
| 1                    | 2^-40              | 0.909               |
| 2                    | 2^-39              | 1.819               |
| 4                    | 2^-38              | 3.638               |
| 8                    | 2^-37              | 7.276               |

## 2. Commands

The flow was set up once from the top of the repository, and the program was built in its own folder.

```
make corner netlists BUILD=/tmp/bst-flow JOBS=3
cmake -S . -B /tmp/bst -DCMAKE_BUILD_TYPE=Release && cmake --build /tmp/bst -j 2 --target nodelle
```

Each step (STEP of 0.5, 1, 2, 4 and 8) then ran once, one after the other, with its own output, cache and run folders.

```
/tmp/bst/nodelle characterise --corner /tmp/bst-flow/corner/tt.json \
    --models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice --section tt \
    --netlists /tmp/bst-flow/netlists --extracted build/extracted \
    --runs /tmp/step-trial/trial-STEP/runs --cache /tmp/step-trial/trial-STEP/cache \
    --out /tmp/step-trial/trial-STEP/cells --workers 3 --commit 2abdf92 \
    --command "search step trial, STEP ps" \
    --kit-liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
    --search-step STEP \
    --committed-constraints sky130_fd_sc_hd__dlxtn_2=lib/tt/sky130_fd_sc_hd__dlxtn_2.results.json \
    --committed-constraints sky130_fd_sc_hd__dlclkp_2=lib/tt/sky130_fd_sc_hd__dlclkp_2.results.json \
    --research sky130_fd_sc_hd__POINT (once for each point of section 3) \
    cells/sky130_fd_sc_hd__dlxtn_2.toml cells/sky130_fd_sc_hd__dlclkp_2.toml
```

A baseline run for the CPU figures of section 6 used the same command with `--search-step 4` and no `--research`.

Each point is searched in every state and history from a bracket of its committed value plus and minus 10 ps, so every step starts from the same first probes. The value of a point is the largest over its states and histories, as the run prints it and writes it into its tt.json. The values below were read from the tt.json of each run, which holds them to 0.001 ps or finer. The 0.5 ps run was added to check the 1 ps reference. No 16 ps run was made, because 8 ps already failed.

## 3. Points

The fifteen points and their values at the 1 ps step are listed below. Points are named as for `--research`, without the `sky130_fd_sc_hd__` prefix. A min_pulse_width table has one axis.

| Kind            | Point                                      | Related slew (ns) | Constrained slew (ns) | Pass-fail (ps) | Pushout (ps) |
|-----------------|--------------------------------------------|------------------:|----------------------:|---------------:|-------------:|
| setup           | dlxtn_2/d_setup/rise_constraint/0/0        | 0.01              | 0.01                  | 139.84         | 148.43       |
| setup           | dlxtn_2/d_setup/fall_constraint/last/last  | 1.5               | 1.5                   | 443.75         | 458.87       |
| setup           | dlclkp_2/gate_setup/rise_constraint/0/last | 0.01              | 1.5                   | 228.91         | 324.42       |
| setup           | dlclkp_2/gate_setup/fall_constraint/last/0 | 1.5               | 0.01                  | -7.73          | -0.88        |
| setup           | dlclkp_2/gate_setup/rise_constraint/3/3    | 0.3775            | 0.5                   | 115.94         | 182.33       |
| hold            | dlxtn_2/d_hold/rise_constraint/0/last      | 0.01              | 1.5                   | -167.97        | -167.78      |
| hold            | dlxtn_2/d_hold/fall_constraint/last/0      | 1.5               | 0.01                  | -129.69        | -129.69      |
| hold            | dlxtn_2/d_hold/fall_constraint/3/3         | 0.255             | 0.5                   | -211.76        | -211.76      |
| hold            | dlclkp_2/gate_hold/rise_constraint/0/0     | 0.01              | 0.01                  | -54.61         | -54.61       |
| hold            | dlclkp_2/gate_hold/fall_constraint/last/last | 1.5               | 1.5                   | -391.80        | -381.80      |
| min_pulse_width | dlxtn_2/gate_n_low/fall_constraint/0       | 0.01              |                       | 164.06         | 173.03       |
| min_pulse_width | dlxtn_2/gate_n_low/fall_constraint/3       | 0.5               |                       | 336.72         | 355.40       |
| min_pulse_width | dlxtn_2/gate_n_low/fall_constraint/last    | 1.5               |                       | 639.06         | 670.91       |
| min_pulse_width | dlclkp_2/clk_pulse/rise_constraint/0       | 0.01              |                       | 131.25         | 131.25       |
| min_pulse_width | dlclkp_2/clk_pulse/fall_constraint/last    | 1.5               |                       | 841.64         | 860.31       |

## 4. Differences from the 1 ps step

Each entry below gives the value at the step less the value at 1 ps, pass-fail then pushout, in ps. Entries past 0.1 ps are in bold.

| Point                                        | 0.5 ps        | 2 ps              | 4 ps                  | 8 ps                  |
|----------------------------------------------|---------------|-------------------|-----------------------|-----------------------|
| dlxtn_2/d_setup/rise_constraint/0/0          | 0.00 / 0.00   | 0.00 / 0.00       | 0.00 / +0.01          | 0.00 / **+0.12**      |
| dlxtn_2/d_setup/fall_constraint/last/last    | 0.00 / 0.00   | 0.00 / 0.00       | 0.00 / +0.01          | 0.00 / +0.05          |
| dlclkp_2/gate_setup/rise_constraint/0/last   | 0.00 / 0.00   | 0.00 / +0.02      | 0.00 / **+0.14**      | 0.00 / **+0.38**      |
| dlclkp_2/gate_setup/fall_constraint/last/0   | 0.00 / +0.01  | 0.00 / 0.00       | 0.00 / +0.03          | **+0.31** / **+0.16** |
| dlclkp_2/gate_setup/rise_constraint/3/3      | 0.00 / 0.00   | 0.00 / 0.00       | 0.00 / +0.01          | 0.00 / -0.01          |
| dlxtn_2/d_hold/rise_constraint/0/last        | 0.00 / +0.08  | 0.00 / **+0.20**  | 0.00 / -0.06          | 0.00 / **-0.19**      |
| dlxtn_2/d_hold/fall_constraint/last/0        | 0.00 / 0.00   | 0.00 / 0.00       | 0.00 / 0.00           | **-0.31** / **-0.31** |
| dlxtn_2/d_hold/fall_constraint/3/3           | 0.00 / 0.00   | 0.00 / 0.00       | 0.00 / 0.00           | **-0.31** / 0.00      |
| dlclkp_2/gate_hold/rise_constraint/0/0       | 0.00 / 0.00   | 0.00 / 0.00       | 0.00 / 0.00           | **+0.31** / **+0.31** |
| dlclkp_2/gate_hold/fall_constraint/last/last | 0.00 / 0.00   | 0.00 / 0.00       | 0.00 / -0.10          | **-0.31** / **-0.30** |
| dlxtn_2/gate_n_low/fall_constraint/0         | 0.00 / 0.00   | 0.00 / +0.01      | 0.00 / +0.01          | **+0.31** / +0.07     |
| dlxtn_2/gate_n_low/fall_constraint/3         | 0.00 / 0.00   | 0.00 / -0.01      | 0.00 / -0.06          | 0.00 / **-0.11**      |
| dlxtn_2/gate_n_low/fall_constraint/last      | 0.00 / 0.00   | 0.00 / 0.00       | 0.00 / -0.01          | 0.00 / -0.02          |
| dlclkp_2/clk_pulse/rise_constraint/0         | 0.00 / 0.00   | 0.00 / 0.00       | 0.00 / 0.00           | 0.00 / 0.00           |
| dlclkp_2/clk_pulse/fall_constraint/last      | 0.00 / +0.05  | 0.00 / **-0.64**  | **-0.62** / **+0.13** | **-1.25** / **-0.32** |

The worst difference of each step is summarised below. The -0.10 ps of dlclkp_2 gate_hold fall at 4 ps is exactly 0.100 ps in the six-digit values of the search logs and is counted as within the bound.

| Step (ps) | Worst difference (ps) | Where                                         | Points past 0.1 ps |
|----------:|----------------------:|-----------------------------------------------|-------------------:|
| 0.5       | 0.08                  | dlxtn_2 d_hold rise, pushout                  | 0                  |
| 2         | 0.64                  | dlclkp_2 clk_pulse fall, pushout              | 2                  |
| 4         | 0.62                  | dlclkp_2 clk_pulse fall, pass-fail            | 2                  |
| 8         | 1.25                  | dlclkp_2 clk_pulse fall, pass-fail            | 11                 |

The same comparison was made on each of the 29 searches of one state and history, matched across runs by their title and first probes. The worst differences there are the same as those above (0.08, 0.64, 0.62 and 1.25 ps). The largest over states hides one shift at 4 ps. There the pushout of dlclkp_2 gate_setup fall in state 'disable' (changed) moved by +0.33 ps, while the value of the point moved by +0.03 ps.

## 5. Search resolution

Pass-fail is the passing end of a bisection that stops when its bracket is 0.3125 ps wide, so each pass-fail difference here is either zero or a multiple of 0.3125 ps. Pushout is the passing end of a secant bracket that stops at 0.5 ps or less, and it can move inside that bracket when a probe's measurement changes slightly. Both resolutions are coarser than the 0.1 ps bound of Section 8.2, so the trial measures whether a step changes any verdict of the search rather than a smooth error.

The two differences at 2 ps are of different kinds. At dlxtn_2/d_hold/rise_constraint/0/last the pushout boundary was bracketed between -167.97 ps (fail) and -167.78 ps (pass) at 1 ps, and between -167.97 ps and -167.59 ps at 2 ps. The two brackets overlap, so the 0.20 ps lies within the resolution of the search. At dlclkp_2/clk_pulse/fall_constraint/last the brackets are 860.21 to 860.31 ps at 1 ps and 859.52 to 859.68 ps at 2 ps, and they do not overlap. In state 'GATE changed to 0 while CLK high' the GCLK excursion read 0.164 V at a width of 860.18 ps at 2 ps, against 0.179 V at 860.31 ps at 1 ps, with its pushout limit at 0.18 V. The 2 ps step therefore moved that boundary by at least 0.54 ps.

## 6. Transients and CPU time

The tt.json of a cell holds no transients or CPU time for research searches, because tables read from committed results keep their state lists empty. The transients below were therefore counted from the probe lines of each run's cached ngspice logs, and CPU time was taken with `/usr/bin/time` over the whole run. The delay and capacitance sweeps of each run do not depend on the search step. The baseline run took 536 CPU s (259 s wall), and it is subtracted to give the search's CPU time.

| Step (ps) | Decks | Transients (setup, hold, pulse width) | Run CPU (s) | Search CPU (s) | Search CPU a transient (s) | Wall (s) |
|----------:|------:|--------------------------------------:|------------:|---------------:|---------------------------:|---------:|
| 0.5       | 29    | 369 (139, 98, 132)                    | 1478        | 942            | 2.55                       | 547      |
| 1         | 29    | 369 (139, 98, 132)                    | 1489        | 953            | 2.58                       | 586      |
| 2         | 29    | 371 (139, 97, 135)                    | 1214        | 679            | 1.83                       | 513      |
| 4         | 29    | 369 (139, 97, 133)                    | 892         | 356            | 0.97                       | 389      |
| 8         | 29    | 366 (139, 97, 130)                    | 743         | 208            | 0.57                       | 322      |

Every search of every run ended with status 0. At 1 ps the search took 2.7 times the CPU time of the 4 ps step on the same points. The 0.5 ps run took about the same CPU time as the 1 ps run although its logs hold twice the time points. Each figure comes from a single run on a shared machine, and CPU time per table or state was not measured.

## 7. Result

The 2, 4 and 8 ps steps each moved dlclkp_2 clk_pulse fall by more than 0.1 ps, so the largest power of two step whose values stay within 0.1 ps of the 1 ps step at all fifteen points, in both columns, is the 1 ps step itself (2^-40 s). The 0.5 ps run stays within 0.08 ps of it at every point and in every state. On these points the search at 1 ps costs 2.7 times the CPU time of the 4 ps default.

The shared architecture, Section 8.2, cites an earlier trial in which 4 ps stayed within 0.05 ps of 1 ps at three points. On the fifteen points here 4 ps moved dlclkp_2 clk_pulse fall by 0.62 ps. The default of SimulationSetting is unchanged by this trial.
