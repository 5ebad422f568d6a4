# Probes of the second review

Two cases raised by the second review of the plan were found only by reading. Each was probed by a short ngspice run on the kit netlist of the cell. The decks are `tests/cases/review/s1_sce_setup.sp` and `tests/cases/review/s2_gclk_runt.sp`. Every figure below was printed by `tests/cases/review/run_probes.sh`, run from the top of the repository.

## 1. Conditions

Both decks use the conditions below.

| Item         | Value                                                                    |
|--------------|--------------------------------------------------------------------------|
| Simulator    | ngspice-45, batch mode, one thread                                       |
| Models       | sky130 combined model library, section `tt`                              |
| Netlists     | plain SPICE subcircuits of sky130_fd_sc_hd, cut from the kit at run time |
| Temperature  | 25 C                                                                     |
| Supply       | 1.8 V on VPWR and VPB, 0 V on VGND and VNB                               |
| Load         | 5 fF on the output                                                       |
| Input edges  | straight ramps, 0 to 100% in slew / 0.6 (slew taken 20% to 80%)          |
| Maximum step | 1 ps, and 0.1 ps on the recheck points                                   |

No parasitics were extracted and no other corner was run. The script fails if ngspice fails, if ngspice prints a warning or error line, or if any check of section 4 misses. Both decks run at once and took 45 s together, in a run of `make probes` on 8 cores at commit 4e3b50c.

## 2. Case S1, SCE setup in two side states

The scan flop sky130_fd_sc_hd__sdfxtp_1 was first clocked with SCE=0 to load D into Q. SCE then rose before the capture edge of CLK, so the flop had to switch from D to SCD. D and SCD were held at opposite levels, so a missed setup shows as Q keeping its old value. Setup is taken from the 50% crossing of SCE to the 50% crossing of CLK, with both slews at 0.1 ns. A capture passes when Q is within 10% of its new rail 1.5 ns after the capture edge.

Each state was bisected in 12 transients from a bracket of -200 ps (must fail) to 800 ps (must pass), until the last passing and last failing setups were less than 1 ps apart. The table below gives both ends of the final interval (deck `s1_sce_setup.sp`).

| State | D | SCD | Q before | Q captured | Setup, last pass (ps) | Setup, last fail (ps) |
|-------|---|-----|----------|------------|----------------------:|----------------------:|
| a     | 0 | 1   | 0        | 1          | 79.3                  | 78.3                  |
| b     | 1 | 0   | 1        | 0          | 158.4                 | 157.4                 |

State b needs 79.1 ps more setup than state a. A search made only in state a would write 79.3 ps. State b failed at every setup simulated below 158.4 ps, which includes 50 ps and 112.5 ps on either side of that value.

**S1 holds.** The two states differ by far more than the 3 ps constraint bound of the specification. The fix is the open item `plan:constraints:side_states`, which searches every side state and writes the largest value.

## 3. Case S2, runt GCLK pulse on the clock gate

The clock gate sky130_fd_sc_hd__dlclkp_2 had GATE held at 1 from the start, 0.5 ns before CLK rose, so the latch holds 1. CLK then rose and fell back after a high width w, taken between its 50% crossings. The CLK slew is 0.05 ns down to a width of 85 ps. Below 83.3 ps the two ramps would overlap, so there the ramp was cut to half the width, which keeps a flat top at VDD. The last five rows therefore have faster edges and do not continue the trend of the rows above them.

For every width, the table below gives the peak of GCLK as a share of VDD, GCLK 1.4 ns after CLK rose, whether GCLK crossed 50% of VDD, and the CLK to GCLK delay at 50% that the delay measure would record (deck `s2_gclk_runt.sp`). A width is marked as a runt when GCLK crosses 50%, peaks below 90% of VDD and returns to within 10% of 0 V.

| Width (ps) | Slew (ps) | Peak (% VDD) | Final (µV) | Crosses 50% | CLK to GCLK (ps) | Runt |
|-----------:|----------:|-------------:|-----------:|-------------|-----------------:|------|
| 200        | 50.0      | 104.5        | 0.08       | yes         | 116.8            | no   |
| 150        | 50.0      | 103.9        | 0.07       | yes         | 116.8            | no   |
| 130        | 50.0      | 101.9        | 0.07       | yes         | 116.6            | no   |
| 120        | 50.0      | 98.5         | 0.07       | yes         | 116.9            | no   |
| 115        | 50.0      | 95.1         | 0.07       | yes         | 117.3            | no   |
| 112        | 50.0      | 91.7         | 0.07       | yes         | 117.8            | no   |
| 111        | 50.0      | 90.3         | 0.07       | yes         | 118.0            | no   |
| 110        | 50.0      | 88.6         | 0.07       | yes         | 118.3            | yes  |
| 109        | 50.0      | 86.8         | 0.07       | yes         | 118.6            | yes  |
| 105        | 50.0      | 78.2         | 0.06       | yes         | 120.4            | yes  |
| 100        | 50.0      | 65.5         | 0.06       | yes         | 125.1            | yes  |
| 96         | 50.0      | 54.3         | 0.06       | yes         | 134.2            | yes  |
| 95         | 50.0      | 51.5         | 0.06       | yes         | 139.0            | yes  |
| 94         | 50.0      | 48.6         | 0.06       | no          |                  | no   |
| 93         | 50.0      | 45.7         | 0.06       | no          |                  | no   |
| 90         | 50.0      | 37.2         | 0.06       | no          |                  | no   |
| 85         | 50.0      | 23.9         | 0.06       | no          |                  | no   |
| 80         | 24.0      | 38.0         | 0.06       | no          |                  | no   |
| 60         | 18.0      | 5.1          | 0.06       | no          |                  | no   |
| 40         | 12.0      | 1.0          | 0.05       | no          |                  | no   |
| 20         | 6.0       | 0.6          | 0.05       | no          |                  | no   |
| 10         | 3.0       | 0.8          | 0.05       | no          |                  | no   |

From 95 ps to 110 ps the delay measure and the final-value rule both accept a GCLK pulse that never reaches 90% of VDD. At 95 ps the pulse reaches only 51.5% of VDD, and the delay recorded for it is 22.2 ps longer than for the 200 ps pulse. The edges of the range lie between 94 and 95 ps and between 110 and 111 ps, and were not searched finer than the 1 ps steps of the sweep.

**S2 holds** at 0.05 ns CLK slew, for widths from 95 ps to 110 ps. The fix is the open item `plan:constraints:clock_gate_criteria`, which requires GCLK to reach 90% of VDD and stay there until CLK falls. Whether a flop clocked by such a pulse captures was not simulated.

## 4. Checks on the figures

Each kind of figure is checked against a hand calculation from the stimulus or against a second simulation, as listed below. A check that misses makes the script fail.

| Figure                     | Check                                                                                                  |
|----------------------------|--------------------------------------------------------------------------------------------------------|
| S1 setup                   | SCE to CLK 50% crossings on the waveform agree with the applied setup within 0.5 ps, on all 24 points |
| S1 starting state          | Q before the capture edge is within 10% of D, on every point                                           |
| S1 bracket                 | 800 ps passes and -200 ps fails in both states                                                         |
| S1 last pass and last fail | both rerun at a 0.1 ps step, with the same outcome                                                     |
| S2 width                   | CLK 50% to 50% width on the waveform agrees with the applied width within 0.5 ps, on all 22 points     |
| S2 peak                    | the 100 ps point rerun at a 0.1 ps step agrees within 10 mV (65.5% of VDD in both runs)                |
| S2 crossing and share      | the crossing flag agrees with a peak above 0.9 V, and the share with the peak over 1.8 V               |
| S2 starting level          | GCLK is within 10% of 0 V before CLK rises, on every point                                             |

The failure paths of the script were exercised outside the repository, on patched copies of the logs and of one deck. They covered a figure just past each tolerance, a missing line, a garbled or empty value, a warning, a failed measurement and a deck with PWL times out of order. Those tests are not committed.

## 5. Not run

The following were not run, so nothing above applies to them.

* Corners other than tt at 25 C and 1.8 V, and extracted netlists.
* S1 with SCE falling, at other slews or loads, hold of SCE, and the pushout criterion. The outcome was assumed to change once along the setup axis. The 28 points simulated (24 of the bisection and 4 rechecks) agree with that, but no denser scan was made.
* S2 at any CLK slew other than 0.05 ns in the range where the case holds, with GATE timing other than a static 1, or with a load other than 5 fF.
* The other flops and the scan clock gate sky130_fd_sc_hd__sdlclkp_4, which may show the same cases.
