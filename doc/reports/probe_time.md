# Constraint probe time

A constraint probe is one ngspice transient from time 0 to the end of its last edge plus the placement delay P and 500 ps. At the 1 ps search step (2^-40 s, Constraint search step, Section 7) ngspice takes about 1100 time points a nanosecond whether or not a node moves, so a probe's CPU time follows its length. This page records where the time of a sdfxtp_1 probe goes and a trial of two ways to shorten it. Neither kept every value within 0.1 ps, so the probe is unchanged. The runs were made at commit 03a1ddd and with the per-history initial condition of commit 4816220.

## 1. Where a probe's time goes

The probe below is the search of sdfxtp_1 D rise setup (state 'D rises, SCD at 0', held history) at a related slew of 0.3775 ns and a constrained slew of 0.5 ns, at an offset of 165 ps with P = 414 ps. Its time points were counted by running the same transient to each boundary in turn.

| Part of the probe | From (ns) | To (ns) | Time points | Share |
|---|---:|---:|---:|---:|
| rest after the operating point | 0 | 0.2 | 228 | 4% |
| prelude (CLK pulse that stores Q, with its gaps) | 0.2 | 1.395 | 1320 | 26% |
| window (D edge, CLK edge, capture, D return edge) | 1.395 | 3.74 | 2590 | 50% |
| settle tail (P + 500 ps) | 3.74 | 4.655 | 1030 | 20% |
| whole probe | 0 | 4.655 | 5171 | 100% |

The other figures of the same search deck are listed below.

| Item | Value |
|---|---|
| search probes of the point | 15, each 5160 to 5210 time points |
| reference probe (data edge 2 ns before the clock) | 8007 time points |
| CPU time a time point | about 0.3 ms |
| CPU time a probe | about 1.8 s (33.5 s for the deck of 16 probes) |
| model load of a deck (`.lib` section tt of the combined models) | 7.8 to 8.9 s |

## 2. Trial

Seven points of sdfxtp_1 were searched again with `nodelle characterise --research`, each in every state of its table, from the committed results at commit 03a1ddd (sdfxtp_1 read whole, 2 workers a run, 1 ps step). The points are d_setup rise (0, 0), d_hold fall (last, 0), scd_setup fall (3, 3), scd_hold rise (0, last), sce_setup rise (0, 0), sce_hold fall (last, last) and clk_pulse rise (0). Every setup was searched in the held history and every hold in the changed one, as the committed tables were. Three runs were compared.

| Run | Stored value set by | Probe end |
|---|---|---|
| baseline | the prelude CLK pulse | last edge's ramp end + P + 500 ps |
| initial condition | .ic on the slave node a_1349_413, no prelude | as the baseline |
| initial condition and short tail | as above | last edge's 50% crossing + P + 100 ps |

The differences from the baseline are given below in ps, pass-fail then pushout, for each search of one state.

| Search | Baseline | Initial condition | Initial condition and short tail |
|---|---|---|---|
| d_setup rise 'D rises, SCD at 0' | 89.84 / 130.56 | 0.00 / +0.25 | 0.00 / +0.25 |
| d_hold fall 'D falls late, SCD at 1' | 10.16 / 48.28 | 0.00 / +0.02 | +26.88 / +0.01 |
| scd_setup fall 'SCD falls, D at 0' | 417.32 / 430.66 | -6.56 / -6.38 | -6.56 / -6.38 |
| scd_setup fall 'SCD falls, D at 1' | 420.76 / 433.75 | -6.25 / -6.19 | -6.25 / -6.19 |
| scd_hold rise 'SCD rises late, D at 0' | -338.83 / -331.49 | 0.00 / 0.00 | +2.81 / 0.00 |
| scd_hold rise 'SCD rises late, D at 1' | -321.02 / -312.56 | 0.00 / 0.00 | +3.44 / -0.08 |
| sce_setup rise 'SCD = 0 over D = 1' | 256.64 / 274.16 | -6.56 / -6.63 | -6.56 / -6.63 |
| sce_setup rise 'SCD = 1 over D = 0' | 101.95 / 143.54 | 0.00 / -0.14 | 0.00 / -0.14 |
| sce_hold fall 'SCD = 0 kept over D = 1' | -509.45 / -507.55 | 0.00 / +0.02 | +1.25 / +0.02 |
| sce_hold fall 'SCD = 1 kept over D = 0' | -450.39 / -396.67 | 0.00 / +0.04 | +79.37 / +25.66 |
| clk_pulse rise 'D changed to 0 while CLK low' | 116.41 / 123.29 | 0.00 / 0.00 | +0.62 / 0.00 |
| clk_pulse rise 'D changed to 1 while CLK low' | 152.34 / 164.35 | 0.00 / 0.00 | +1.25 / 0.00 |

CPU time was taken with `/usr/bin/time` over each run, on a machine shared with other work (load average 5 to 10).

| Run | Transients | CPU (s) | Against the baseline |
|---|---:|---:|---:|
| baseline | 190 | 474 | |
| initial condition | 193 | 433 | -9% |
| initial condition and short tail | 186 | 367 | -23% |

## 3. Result

Both shortenings decide outcomes, so neither was adopted.

- The prelude is not idle time. A setup whose stored value came from a CLK pulse 1.2 ns earlier lies up to 6.6 ps above the same setup with the value set by .ic at the operating point, while holds did not move. The pulse leaves charge on nodes of the master's feedback that the operating point does not, which is a state the cell keeps rather than a settling effect. Each history of sdfxtp_1 therefore keeps the prelude wherever it stores the state's value (held setups, changed holds), and .ic sets the value only where the prelude would capture the wrong level (commit 4816220).
- The tail decides pass-fail near a hold's boundary, where the output resolves late. Ending the probe at the last 50% crossing plus P plus 100 ps moved hold pass-fail by up to 79.4 ps and pushout by up to 25.7 ps, and the pulse widths by up to 1.25 ps.

With both histories searched, the states of the trial points spread as below (run at commit 4816220, the same seven points and 4 workers). The history in which the prelude stores the value is the larger in every search.

| Search | Held (ps) | Changed (ps) | Held less changed (ps) |
|---|---|---|---|
| d_setup rise 'D rises, SCD at 0' | 89.84 / 130.56 | 87.97 / 128.80 | +1.88 / +1.76 |
| d_hold fall 'D falls late, SCD at 1' | 4.53 / 42.95 | 10.16 / 48.28 | -5.62 / -5.33 |
| scd_setup fall 'SCD falls, D at 0' | 417.32 / 430.66 | 397.33 / 411.04 | +20.00 / +19.62 |
| scd_setup fall 'SCD falls, D at 1' | 420.76 / 433.75 | 405.45 / 418.74 | +15.31 / +15.01 |
| scd_hold rise 'SCD rises late, D at 0' | -340.39 / -333.65 | -338.83 / -331.49 | -1.56 / -2.16 |
| scd_hold rise 'SCD rises late, D at 1' | -325.08 / -317.47 | -321.02 / -312.56 | -4.06 / -4.91 |
| sce_setup rise 'SCD = 0 over D = 1' | 256.64 / 274.16 | 237.27 / 254.70 | +19.38 / +19.46 |
| sce_setup rise 'SCD = 1 over D = 0' | 101.95 / 143.54 | 96.95 / 138.25 | +5.00 / +5.30 |
| sce_hold fall 'SCD = 0 kept over D = 1' | -511.33 / -509.77 | -509.45 / -507.55 | -1.88 / -2.22 |
| sce_hold fall 'SCD = 1 kept over D = 0' | -460.08 / -406.37 | -450.39 / -396.67 | -9.69 / -9.70 |

The step was tried on its own (Constraint search tolerance): no larger largest step with a tighter truncation tolerance kept every value of fifteen points within 0.1 ps, so the 1 ps fixed step stays. That trial also found about 285 CPU s a run that does not depend on the step, mostly model loads of about 8 s a deck. What remains to be saved lies in work the search repeats: the reference probe that a check has already run (design review, B21), the history that lies well below the other after the first round (B20), and workers left idle at the end of each round (B22).
