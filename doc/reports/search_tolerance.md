# Constraint search tolerance

Every constraint probe is one ngspice transient. At the default setting its step is 2^-40 s (0.909 ps) and ngspice also takes that as its largest step, so a probe spends as many time points on its quiet stretches (the rest before the first edge, the reference probe's data-to-clock gap, a clock gate's high phase and the settle tail) as on its edges. The search can instead be given a larger largest step (ngspice's TMAX) and a tighter truncation-error factor (TRTOL), so that ngspice's own error control keeps the step small where nodes move. The shared architecture, Section 8.2, admits a step setting only where its values stay within 0.1 ps of those at the 1 ps step at five points of each kind of table. This page records the trial of such settings, run with the program at commit 53d90e9.

No setting tried held that bound at every point in both columns. The closest, a 16 ps largest step with trtol 1e-5, moved two of the thirty entries by more than 0.1 ps and saved 30% of the CPU time. The defaults are unchanged: a 1 ps fixed step at ngspice's own trtol of 7.

## 1. Setting

The step setting of the search is held in the simulation setting and set by three options of `nodelle characterise`, listed below. Where no largest step is set, the search step is also the largest step, so `--search-step` keeps the meaning that it had in the step trial (Constraint search step, Section 7).

| Option                     | Default | Limits                   | Written into the deck                   |
| -------------------------- | ------: | ------------------------ | --------------------------------------- |
| `--search-step PS`         | 1       | positive                 | `tran STEP $&s_tend`                    |
| `--search-largest-step PS` | STEP    | the search step to 16 ps | `tran STEP $&s_tend 0 TMAX`             |
| `--search-trtol FACTOR`    | 7       | above 0, at most 7       | `option trtol=FACTOR` before the probes |

Both steps are rounded down to a power of two seconds, as the search step always was. A largest step that rounds to the search step leaves the `tran` line as before, and trtol 7 is not written, so that a deck at the defaults is unchanged and keeps its cache entry. The same lines go into the search decks, the check decks and the single-probe decks, which all share one probe text. The pulse-width judge takes a window as too short for `meas MIN` below two largest steps rather than two steps, because ngspice holds time points no further apart than its largest step.

Edge times stay on the 2^-50 s grid. With a variable step the time no longer advances in whole steps, and ngspice instead cuts the step that would pass a breakpoint so that it lands on it. None of the runs below ended with "timestep too small", and none logged it. Largest steps above 16 ps are refused. None was tried, and from 2^-35 s a build of ngspice without XSPICE would merge breakpoints closer than 5e-5 of the largest step, which is more than one grid step (at the narrowest widths a runt pulse places its two peak points one grid step apart). On the ideal rc_gate cell of the unit tests, a 16 ps largest step at trtol 1 moved the searched width of the high runt 4.8 ps past its closed form, because the top of its output runt is no breakpoint, and trtol 0.01 brought it back within the search's resolution. The unit tests hold both cases, the first as a listed miss.

## 2. Conditions

Every run of the trial shared the conditions below. At commit 53d90e9 a largest step left unset in the simulation setting was 1 ps rather than the search step, which gave unit tests that set a 0.1 ps search step a 1 ps largest step. The command line set both steps together, so every deck of the trial is the same as the program writes from commit 5f5ca37, where that was corrected.

| Item             | Value                                                                                                               |
| ---------------- | ------------------------------------------------------------------------------------------------------------------- |
| Program          | nodelle at commit 53d90e9, Release build (see below)                                                                |
| Cells            | sky130_fd_sc_hd__dlxtn_2 (kit netlist), sky130_fd_sc_hd__dlclkp_2 and sky130_fd_sc_hd__sdfxtp_1 (C-only extraction) |
| Committed tables | lib/tt/ results of the three cells at commit 03a1ddd                                                                |
| Simulator        | ngspice-45, batch mode, one thread a run                                                                            |
| Models           | sky130 combined model library, section `tt`, 25 C, 1.8 V                                                            |
| Workers          | 3, one run folder each, pinned to three cores                                                                       |
| Machine          | 8 cores (Intel Xeon, 2.0 GHz), shared with other work, load average between 5 and 9 where read                      |

## 3. Commands

The corner and the kit netlists were written into a folder of their own, with the commands that `make corner netlists` runs, because the Makefile fixes its build folder to build/. The extracted netlists were read from build/extracted of the main worktree, which was not rebuilt for the trial.

```
nodelle corner --name tt --liberty $KIT/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
    --lef $KIT/lef/sky130_fd_sc_hd.lef --out /tmp/steptol/flow/corner/tt.json cells/*.toml (the four cells)
nodelle netlist --spice $KIT/spice/sky130_fd_sc_hd.spice --cell CELL \
    --out /tmp/steptol/flow/netlists/CELL.spice (dlxtn_2 and sdlclkp_4)
cmake -S . -B /tmp/b-steptol -DCMAKE_BUILD_TYPE=Release && cmake --build /tmp/b-steptol -j 2 --target nodelle
```

EXTRACTED is the build/extracted folder that `make netlists` wrote in another checkout of the same program. One run without `--research` filled a cache with the delay and capacitance sweeps of dlxtn_2 and dlclkp_2. Each setting then ran once, one after the other, with its own output and run folders and a copy of that cache, so that each run simulated its research searches alone.

```
taskset -c 1,2,3 nodelle characterise --corner /tmp/steptol/flow/corner/tt.json \
    --models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice --section tt \
    --netlists /tmp/steptol/flow/netlists --extracted EXTRACTED \
    --runs RUN/runs --cache RUN/cache --out RUN/cells --workers 3 --commit 53d90e9 \
    --command "search tolerance trial, NAME" \
    --kit-liberty $KIT/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
    --committed-constraints sky130_fd_sc_hd__dlxtn_2=lib/tt/sky130_fd_sc_hd__dlxtn_2.results.json \
    --committed-constraints sky130_fd_sc_hd__dlclkp_2=lib/tt/sky130_fd_sc_hd__dlclkp_2.results.json \
    --search-largest-step TMAX --search-trtol TRTOL \
    --research sky130_fd_sc_hd__POINT (once for each point of section 4) \
    cells/sky130_fd_sc_hd__dlxtn_2.toml cells/sky130_fd_sc_hd__dlclkp_2.toml
```

The 1 ps baseline ran without the two step options. It shared one cache folder with the sweep run, and its logs were told apart by their time. The two sdfxtp_1 points ran in the same way, with `--committed sky130_fd_sc_hd__sdfxtp_1=lib/tt/sky130_fd_sc_hd__sdfxtp_1.results.json` in place of `--committed-constraints`, so that the cell's delay sweeps were read rather than simulated. The research searches do not read the delay sweeps.

Each point is searched in every state and history from a bracket of its committed value plus and minus 10 ps, so every setting starts from the same first probes. The value of a point is the largest over its states and histories, read from the tt.json of each run to 0.001 ps. Transients and their time points were counted from the `No. of Data Rows` lines of each run's ngspice logs, and CPU time was taken with `/usr/bin/time` over the whole run.

## 4. Points

The fifteen points of the step trial are searched again, named as for `--research` without the `sky130_fd_sc_hd__` prefix. The refined grids have changed since that trial, so an index can name another slew than it did there. The slews and the values at the 1 ps step are listed below.

| Kind            | Point                                        | Related slew (ns) | Constrained slew (ns) | Pass-fail (ps) | Pushout (ps) |
| --------------- | -------------------------------------------- | ----------------: | --------------------: | -------------: | -----------: |
| setup           | dlxtn_2/d_setup/rise_constraint/0/0          | 0.01              | 0.01                  | 139.844        | 148.218      |
| setup           | dlxtn_2/d_setup/fall_constraint/last/last    | 1.5               | 1.5                   | 443.750        | 458.873      |
| setup           | dlclkp_2/gate_setup/rise_constraint/0/last   | 0.01              | 1.5                   | 228.906        | 324.440      |
| setup           | dlclkp_2/gate_setup/fall_constraint/last/0   | 1.5               | 0.01                  | -7.734         | -1.006       |
| setup           | dlclkp_2/gate_setup/rise_constraint/3/3      | 0.255             | 0.5                   | 120.999        | 188.634      |
| hold            | dlxtn_2/d_hold/rise_constraint/0/last        | 0.01              | 1.5                   | -167.969       | -167.651     |
| hold            | dlxtn_2/d_hold/fall_constraint/last/0        | 1.5               | 0.01                  | -129.688       | -129.688     |
| hold            | dlxtn_2/d_hold/fall_constraint/3/3           | 0.255             | 0.5                   | -211.945       | -211.945     |
| hold            | dlclkp_2/gate_hold/rise_constraint/0/0       | 0.01              | 0.01                  | -54.609        | -54.609      |
| hold            | dlclkp_2/gate_hold/fall_constraint/last/last | 1.5               | 1.5                   | -391.797       | -381.797     |
| min_pulse_width | dlxtn_2/gate_n_low/fall_constraint/0         | 0.01              |                       | 164.063        | 172.971      |
| min_pulse_width | dlxtn_2/gate_n_low/fall_constraint/3         | 0.19375           |                       | 205.605        | 209.951      |
| min_pulse_width | dlxtn_2/gate_n_low/fall_constraint/last      | 1.5               |                       | 639.063        | 670.922      |
| min_pulse_width | dlclkp_2/clk_pulse/rise_constraint/0         | 0.01              |                       | 131.250        | 131.250      |
| min_pulse_width | dlclkp_2/clk_pulse/fall_constraint/last      | 1.5               |                       | 841.797        | 860.303      |

The two sdfxtp_1 points are sdfxtp_1/sce_setup/rise_constraint/0/0 (0.01 ns and 0.01 ns, 256.641 ps and 274.156 ps at 1 ps) and sdfxtp_1/d_hold/fall_constraint/last/0 (1.5 ns and 0.01 ns, 10.156 ps and 48.280 ps).

## 5. Differences from the 1 ps step

Each entry below gives the value at the setting less the value at the 1 ps fixed step, pass-fail then pushout, in ps. A setting is named by its largest step and its trtol. Entries past 0.1 ps are in bold. The first table holds the settings at trtol 1 and 7.

| Point                                        | 4 ps, 1               | 8 ps, 1               | 16 ps, 1              | 8 ps, 7               |
| -------------------------------------------- | --------------------- | --------------------- | --------------------- | --------------------- |
| dlxtn_2/d_setup/rise_constraint/0/0          | 0.00 / -0.01          | 0.00 / **+0.37**      | **+0.94** / **+0.62** | 0.00 / -0.02          |
| dlxtn_2/d_setup/fall_constraint/last/last    | 0.00 / +0.01          | 0.00 / +0.05          | **+0.31** / **+0.18** | 0.00 / +0.05          |
| dlclkp_2/gate_setup/rise_constraint/0/last   | 0.00 / **+0.13**      | 0.00 / **+0.40**      | **-0.63** / **+0.48** | 0.00 / **+0.40**      |
| dlclkp_2/gate_setup/fall_constraint/last/0   | 0.00 / +0.02          | **+0.31** / +0.08     | **+0.63** / **+0.24** | **+0.31** / +0.09     |
| dlclkp_2/gate_setup/rise_constraint/3/3      | 0.00 / +0.01          | 0.00 / +0.01          | **+0.31** / **-0.15** | 0.00 / +0.01          |
| dlxtn_2/d_hold/rise_constraint/0/last        | 0.00 / **-0.20**      | 0.00 / **-0.32**      | **-0.62** / **-0.94** | 0.00 / **-0.32**      |
| dlxtn_2/d_hold/fall_constraint/last/0        | 0.00 / 0.00           | **-0.31** / **-0.31** | **-1.25** / **-1.25** | **-0.31** / **-0.31** |
| dlxtn_2/d_hold/fall_constraint/3/3           | 0.00 / 0.00           | 0.00 / 0.00           | **-0.31** / **-0.31** | 0.00 / 0.00           |
| dlclkp_2/gate_hold/rise_constraint/0/0       | 0.00 / 0.00           | **+0.31** / **+0.31** | **+0.62** / **+0.62** | **+0.31** / **+0.31** |
| dlclkp_2/gate_hold/fall_constraint/last/last | 0.00 / -0.10          | **-0.31** / **-0.30** | **-0.62** / **-1.02** | **-0.31** / **-0.30** |
| dlxtn_2/gate_n_low/fall_constraint/0         | 0.00 / +0.01          | **+0.31** / **+0.23** | **-0.31** / **-0.43** | **+0.31** / **+0.12** |
| dlxtn_2/gate_n_low/fall_constraint/3         | 0.00 / 0.00           | **+0.31** / **+0.13** | **+0.62** / **+1.11** | **+0.31** / **+0.13** |
| dlxtn_2/gate_n_low/fall_constraint/last      | 0.00 / -0.01          | 0.00 / -0.01          | 0.00 / **-0.12**      | 0.00 / -0.01          |
| dlclkp_2/clk_pulse/rise_constraint/0         | 0.00 / 0.00           | 0.00 / 0.00           | **+0.31** / **+0.31** | 0.00 / 0.00           |
| dlclkp_2/clk_pulse/fall_constraint/last      | **-0.94** / **+0.20** | **-1.56** / **-0.42** | **-2.81** / **-6.45** | **-1.56** / **-0.42** |

The second table holds the settings at trtol 0.01 to 1e-4.

| Point                                        | 4 ps, 0.01            | 16 ps, 0.1            | 16 ps, 0.01           | 16 ps, 0.001      | 16 ps, 1e-4           |
| -------------------------------------------- | --------------------- | --------------------- | --------------------- | ----------------- | --------------------- |
| dlxtn_2/d_setup/rise_constraint/0/0          | 0.00 / +0.01          | 0.00 / +0.01          | 0.00 / -0.02          | 0.00 / 0.00       | 0.00 / 0.00           |
| dlxtn_2/d_setup/fall_constraint/last/last    | 0.00 / +0.01          | **+0.31** / **+0.31** | 0.00 / +0.08          | 0.00 / +0.01      | 0.00 / 0.00           |
| dlclkp_2/gate_setup/rise_constraint/0/last   | 0.00 / +0.03          | **-0.31** / **+0.39** | **-0.31** / +0.09     | **-0.31** / -0.02 | **-0.31** / -0.02     |
| dlclkp_2/gate_setup/fall_constraint/last/0   | 0.00 / 0.00           | **+0.63** / **+0.23** | **+0.63** / **+0.23** | **+0.31** / +0.08 | 0.00 / +0.04          |
| dlclkp_2/gate_setup/rise_constraint/3/3      | 0.00 / +0.01          | **+0.31** / 0.00      | 0.00 / +0.05          | 0.00 / +0.01      | 0.00 / 0.00           |
| dlxtn_2/d_hold/rise_constraint/0/last        | 0.00 / -0.07          | 0.00 / **-0.32**      | 0.00 / +0.02          | 0.00 / **+0.14**  | 0.00 / **+0.11**      |
| dlxtn_2/d_hold/fall_constraint/last/0        | 0.00 / 0.00           | 0.00 / 0.00           | 0.00 / 0.00           | 0.00 / 0.00       | 0.00 / 0.00           |
| dlxtn_2/d_hold/fall_constraint/3/3           | 0.00 / 0.00           | **-0.31** / 0.00      | 0.00 / 0.00           | 0.00 / 0.00       | 0.00 / 0.00           |
| dlclkp_2/gate_hold/rise_constraint/0/0       | **+0.31** / **+0.31** | **+0.31** / **+0.31** | **+0.31** / **+0.31** | 0.00 / 0.00       | 0.00 / 0.00           |
| dlclkp_2/gate_hold/fall_constraint/last/last | 0.00 / -0.10          | **-0.62** / **-1.02** | **-0.31** / **-0.44** | 0.00 / -0.10      | 0.00 / -0.10          |
| dlxtn_2/gate_n_low/fall_constraint/0         | 0.00 / -0.01          | 0.00 / **-0.28**      | 0.00 / -0.03          | 0.00 / 0.00       | 0.00 / 0.00           |
| dlxtn_2/gate_n_low/fall_constraint/3         | 0.00 / +0.02          | **+0.62** / +0.09     | 0.00 / **-0.12**      | 0.00 / +0.01      | 0.00 / 0.00           |
| dlxtn_2/gate_n_low/fall_constraint/last      | 0.00 / -0.01          | 0.00 / -0.01          | 0.00 / +0.01          | 0.00 / -0.02      | 0.00 / 0.00           |
| dlclkp_2/clk_pulse/rise_constraint/0         | 0.00 / 0.00           | 0.00 / 0.00           | 0.00 / 0.00           | 0.00 / 0.00       | 0.00 / 0.00           |
| dlclkp_2/clk_pulse/fall_constraint/last      | **-0.62** / **-0.17** | **-0.62** / +0.02     | 0.00 / **-0.58**      | **-0.62** / -0.03 | **-0.31** / **+0.55** |

The third table holds the tightest settings. At trtol 1e-6 the run took more time points than the 1 ps fixed step.

| Point                                        | 8 ps, 1e-5        | 16 ps, 1e-5       | 16 ps, 1e-6      |
| -------------------------------------------- | ----------------- | ----------------- | ---------------- |
| dlxtn_2/d_setup/rise_constraint/0/0          | 0.00 / 0.00       | 0.00 / 0.00       | 0.00 / -0.01     |
| dlxtn_2/d_setup/fall_constraint/last/last    | 0.00 / 0.00       | 0.00 / 0.00       | 0.00 / 0.00      |
| dlclkp_2/gate_setup/rise_constraint/0/last   | **-0.31** / -0.01 | **-0.31** / -0.01 | **-0.31** / 0.00 |
| dlclkp_2/gate_setup/fall_constraint/last/0   | 0.00 / +0.03      | 0.00 / +0.02      | 0.00 / +0.04     |
| dlclkp_2/gate_setup/rise_constraint/3/3      | 0.00 / 0.00       | 0.00 / 0.00       | 0.00 / 0.00      |
| dlxtn_2/d_hold/rise_constraint/0/last        | 0.00 / **+0.12**  | 0.00 / **+0.13**  | 0.00 / **+0.14** |
| dlxtn_2/d_hold/fall_constraint/last/0        | 0.00 / 0.00       | 0.00 / 0.00       | 0.00 / 0.00      |
| dlxtn_2/d_hold/fall_constraint/3/3           | 0.00 / 0.00       | 0.00 / 0.00       | 0.00 / 0.00      |
| dlclkp_2/gate_hold/rise_constraint/0/0       | 0.00 / 0.00       | 0.00 / 0.00       | 0.00 / 0.00      |
| dlclkp_2/gate_hold/fall_constraint/last/last | 0.00 / 0.00       | 0.00 / 0.00       | 0.00 / 0.00      |
| dlxtn_2/gate_n_low/fall_constraint/0         | 0.00 / 0.00       | 0.00 / 0.00       | 0.00 / 0.00      |
| dlxtn_2/gate_n_low/fall_constraint/3         | 0.00 / 0.00       | 0.00 / 0.00       | 0.00 / 0.00      |
| dlxtn_2/gate_n_low/fall_constraint/last      | 0.00 / 0.00       | 0.00 / 0.00       | 0.00 / 0.00      |
| dlclkp_2/clk_pulse/rise_constraint/0         | 0.00 / 0.00       | 0.00 / 0.00       | 0.00 / 0.00      |
| dlclkp_2/clk_pulse/fall_constraint/last      | 0.00 / +0.06      | 0.00 / +0.04      | 0.00 / +0.09     |

The worst difference of each setting is summarised below. The -0.10 ps entries of dlclkp_2 gate_hold fall pushout are exactly 0.100 ps in the values of the tt.json and are counted as within the bound, as in the step trial. The same comparison was made on each of the 29 searches of one state and history, matched across runs by their title and first search probe, and its worst differences are the same as those of the points.

| Setting (largest step, trtol) | Worst difference (ps) | Where                               | Entries past 0.1 ps |
| ----------------------------- | --------------------: | ----------------------------------- | ------------------: |
| 4 ps, 1                       | -0.94                 | dlclkp_2 clk_pulse fall, pass-fail  | 4                   |
| 8 ps, 1                       | -1.56                 | dlclkp_2 clk_pulse fall, pass-fail  | 16                  |
| 16 ps, 1                      | -6.45                 | dlclkp_2 clk_pulse fall, pushout    | 29                  |
| 8 ps, 7                       | -1.56                 | dlclkp_2 clk_pulse fall, pass-fail  | 15                  |
| 4 ps, 0.01                    | -0.62                 | dlclkp_2 clk_pulse fall, pass-fail  | 4                   |
| 16 ps, 0.1                    | -1.02                 | dlclkp_2 gate_hold fall, pushout    | 16                  |
| 16 ps, 0.01                   | +0.63                 | dlclkp_2 gate_setup fall, pass-fail | 9                   |
| 16 ps, 0.001                  | -0.62                 | dlclkp_2 clk_pulse fall, pass-fail  | 4                   |
| 16 ps, 1e-4                   | +0.55                 | dlclkp_2 clk_pulse fall, pushout    | 4                   |
| 8 ps, 1e-5                    | -0.31                 | dlclkp_2 gate_setup rise, pass-fail | 2                   |
| 16 ps, 1e-5                   | -0.31                 | dlclkp_2 gate_setup rise, pass-fail | 2                   |
| 16 ps, 1e-6                   | -0.31                 | dlclkp_2 gate_setup rise, pass-fail | 2                   |

The two entries that stay past the bound from trtol 1e-5 onwards are verdicts at the edge of the search's resolution. In dlclkp_2 gate_setup rise 'enable' (held) the probe at 228.594 ps failed at the 1 ps fixed step and passed at every setting from trtol 1e-5, so the pass-fail bracket moved from 228.594 to 228.906 ps down to 228.281 to 228.594 ps. The two brackets share that probe, and the boundary lies within a small fraction of a picosecond of it. In dlxtn_2 d_hold rise 'Q holds 0 as D rises' (changed) the pushout bracket was -167.969 to -167.651 ps at 1 ps and -167.969 to -167.521 ps at 16 ps and trtol 1e-5. The brackets overlap, so the 0.13 ps lies within the secant's resolution. Both entries moved by the same amount at trtol 1e-6, where the run took more time points than the fixed step.

A run at a 0.5 ps fixed step (`--search-step 0.5`) was added to see which side of these entries a finer fixed step takes. It kept the 1 ps verdict at 228.594 ps in dlclkp_2 gate_setup rise, moved dlxtn_2 d_hold rise pushout by +0.086 ps, toward the variable steps, and moved dlclkp_2 clk_pulse fall pushout by +0.102 ps, so the 1 ps fixed step itself is 0.002 ps outside the bound against the 0.5 ps step at that entry. Against the 0.5 ps run, the setting of 16 ps and trtol 1e-5 differs by more than 0.1 ps only at the gate_setup rise verdict (-0.312 ps), with +0.044 ps at d_hold rise and -0.066 ps at clk_pulse fall. Every other entry of the 0.5 ps run lies within 0.01 ps of the 1 ps values.

Pass-fail is the passing end of a bisection that stops at a 0.3125 ps bracket, so a pass-fail difference is either zero or a multiple of 0.3125 ps, and pushout can move inside a secant bracket of up to 0.5 ps (Constraint search step, Section 5). The bound therefore asks that no setting change any verdict of a search.

## 6. Transients, time points and CPU time

The table below gives, for every run, the transients of its 29 search decks, their time points and the CPU time of the run. The sweeps were served by the cache, so the CPU time is that of the searches, their model loads and the program.

| Setting (largest step, trtol) | Transients | Time points | Points a transient | CPU (s) | CPU a transient (s) | Wall (s) |
| ----------------------------- | ---------: | ----------: | -----------------: | ------: | ------------------: | -------: |
| 1 ps fixed                    | 409        | 2675620     | 6542               | 701     | 1.71                | 282      |
| 4 ps, 1                       | 406        | 679384      | 1673               | 423     | 1.04                | 150      |
| 8 ps, 1                       | 401        | 353200      | 881                | 331     | 0.83                | 190      |
| 16 ps, 1                      | 407        | 192543      | 473                | 352     | 0.86                | 129      |
| 8 ps, 7                       | 404        | 353899      | 876                | 353     | 0.87                | 123      |
| 4 ps, 0.01                    | 409        | 703132      | 1719               | 444     | 1.08                | 155      |
| 16 ps, 0.1                    | 408        | 201082      | 493                | 346     | 0.85                | 123      |
| 16 ps, 0.01                   | 409        | 244619      | 598                | 370     | 0.91                | 134      |
| 16 ps, 0.001                  | 412        | 360467      | 875                | 389     | 0.94                | 135      |
| 16 ps, 1e-4                   | 409        | 617279      | 1509               | 374     | 0.91                | 130      |
| 8 ps, 1e-5                    | 411        | 1304300     | 3173               | 648     | 1.58                | 237      |
| 16 ps, 1e-5                   | 413        | 1212989     | 2937               | 492     | 1.19                | 175      |
| 16 ps, 1e-6                   | 412        | 2830456     | 6870               | 1084    | 2.63                | 394      |
| 0.5 ps fixed                  | 410        | 5348582     | 13045              | 1340    | 3.27                | 517      |

At trtol 1 and 7 the time points follow the largest step almost exactly. The first transient of the dlclkp_2 clk_pulse fall search in state 'GATE changed to 0 while CLK high' held 12575 points at 1 ps, 3181 at 4 ps and trtol 1, 1626 at 8 ps and both trtol 1 and 7, and 844 at 16 ps and trtol 1, against 3179 and 1623 at the fixed 4 ps and 8 ps steps of the step trial. Its later transients held 8630, 2206, 1145 and 612. Truncation error therefore limits the step hardly anywhere at those factors. It takes trtol 1e-4 to 1e-5 at a 16 ps largest step before the time points rise well above those of a fixed 16 ps step (1509 and 2937 a transient, against 473 at trtol 1).

The CPU time falls much less than the time points. Each deck loads the models once and each transient solves its own operating point, and those costs do not depend on the step. A line fitted by least squares through the thirteen runs of the table above the 0.5 ps run gives 0.22 ms a time point and 285 CPU s for the rest of the 29 decks and about 410 transients, so even a run with no time points would save at most about 60% of the baseline's 701 CPU s. Each figure comes from a single run on a shared machine, and repeat runs were not made.

The two sdfxtp_1 points ran in three decks and 57 transients at every setting. The differences from the 1 ps fixed step, pass-fail then pushout, and the cost of each run are given below.

| Setting (largest step, trtol) | sce_setup rise 0 0 (ps) | d_hold fall last 0 (ps) | Time points | Points a transient | CPU (s) | CPU a transient (s) |
| ----------------------------- | ----------------------: | ----------------------: | ----------: | -----------------: | ------: | ------------------: |
| 1 ps fixed                    | 256.641 / 274.156       | 10.156 / 48.280         | 235513      | 4132               | 115     | 2.02                |
| 8 ps, 1                       | **+0.31** / **+0.16**   | 0.00 / -0.06            | 32431       | 569                | 42      | 0.73                |
| 16 ps, 1e-4                   | 0.00 / 0.00             | 0.00 / -0.04            | 94360       | 1655               | 71      | 1.25                |
| 16 ps, 1e-5                   | 0.00 / -0.01            | 0.00 / -0.02            | 200394      | 3516               | 117     | 2.06                |

## 7. Result

No setting tried kept every value within 0.1 ps of the 1 ps fixed step at all fifteen points in both columns, so none is taken as the default. The defaults stay a 1 ps step (2^-40 s) as both step and largest step, with ngspice's own trtol of 7.

At trtol 1 or 7 a larger largest step behaves as a fixed step of the same size, and it moves values by as much as the fixed steps of the step trial (up to 1.56 ps at 8 ps and 6.45 ps at 16 ps). Tightening trtol at a 16 ps largest step brings the values closer, but slowly: 29, 16, 9, 4 and 4 entries past the bound at trtol 1, 0.1, 0.01, 0.001 and 1e-4. The dlclkp_2 clk_pulse fall point, whose GCLK excursion is read by `meas MAX` near its 0.18 V limit, was the worst entry at seven of the nine settings up to trtol 1e-4. From trtol 1e-5 two entries remain past the bound at both 8 ps and 16 ps (a pass-fail verdict of dlclkp_2 gate_setup rise moved by one bisection step of 0.31 ps, and dlxtn_2 d_hold rise pushout moved by 0.12 to 0.14 ps), and they stay at trtol 1e-6. The closest setting, 16 ps at trtol 1e-5, took 492 CPU s against 701 s for the 1 ps fixed step, a saving of 30% that the step-independent cost of each deck limits.

On sdfxtp_1 the setting of 16 ps and trtol 1e-4 stayed within 0.04 ps at both points and cut the CPU time from 115 s to 71 s, but the same setting moved four entries of the fifteen points past the bound, so two points of one cell cannot carry it. Section 15 of the shared architecture asks for sdfxtp_1 probes of 0.5 to 0.7 s, and these runs took 2.0 s a transient at the default and 1.25 s at that setting, model loads included.

The trial does not show that the fixed 1 ps step is the more accurate side of the remaining entries. A 0.5 ps fixed step agreed with the 1 ps step at the gate_setup rise verdict, where the variable steps differ, but it moved the clk_pulse fall pushout by 0.102 ps. The rule of the shared architecture, Section 8.2, measures against the 1 ps step, and by that rule no setting tried is admitted. A tighter `reltol` or `chgtol`, and largest steps between 1 ps and 4 ps, were not tried.
