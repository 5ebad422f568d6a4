dlclkp_2 GCLK under a narrowing CLK high pulse with the latch holding 1
* ---------------------------------------------------------------------------
* s2_gclk_runt.sp  GCLK peak of dlclkp_2 against CLK pulse width
* ---------------------------------------------------------------------------
* run_probes.sh puts the PDK path in place of $PDK_ROOT and cuts the kit
* subcircuit into the run folder beside this deck.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sky130_fd_sc_hd__dlclkp_2.spice
.temp 25

* supplies
Vvpwr vpwr 0 1.8
Vvgnd vgnd 0 0

* inputs, CLK reshaped per point by alter
Vclk  clk  0 pwl(0 0 1n 0)
Vgate gate 0 1.8

Xdut clk gate vgnd vgnd vpwr vpwr gclk sky130_fd_sc_hd__dlclkp_2
Cload gclk 0 5f

.control
set num_threads=1

* stimulus figures
let vdd       = 1.8
let slew      = 0.05n
let trise     = 0.5n
let tbefore   = 0.4n
let tfinal    = 1.9n
let tend      = 3n
let recheckat = 100p

* Every vector is declared here, before the first tran, so that it lives in
* the const plot and keeps its value when each tran opens a new plot.
let width   = 0
let ramp    = 0
let pulseslew = 0
let share   = 0
let crossed = 0
let runt    = 0
let lowok   = 0
let k       = 0
let c1      = 0
let c2      = 0
let c3      = 0
let c4      = 0

* A pulse narrower than the 83.3 ps ramp of a 0.05 ns slew would have its
* ramps overlap. There the ramp is cut to half the width, which keeps a flat
* top at VDD.
foreach wvalue 200p 150p 130p 120p 115p 112p 111p 110p 109p 105p 100p 96p 95p 94p 93p 90p 85p 80p 60p 40p 20p 10p
  let width = $wvalue
  let ramp  = slew / 0.6
  if width le ramp
    let ramp = width / 2
  end
  let pulseslew = 0.6 * ramp
  let c1 = trise - ramp / 2
  let c2 = trise + ramp / 2
  let c3 = trise + width - ramp / 2
  let c4 = trise + width + ramp / 2
  alter @vclk[pwl] = [ 0 0 $&c1 0 $&c2 1.8 $&c3 1.8 $&c4 0 $&tend 0 ]
  save clk gclk
  tran 1p 2n

  * The comparisons use gt and lt because > in a control line is taken as
  * output redirection.
  meas tran peak   MAX v(gclk)
  meas tran low    FIND v(gclk) AT=$&tbefore
  meas tran final  FIND v(gclk) AT=$&tfinal
  meas tran pulse  TRIG v(clk) VAL=0.9 RISE=1 TARG v(clk) VAL=0.9 FALL=1
  let share   = peak / vdd
  let crossed = peak gt vdd / 2
  let lowok   = abs(low) lt 0.1 * vdd
  let runt    = crossed and (share lt 0.9) and (abs(final) lt 0.1 * vdd)

  * The delay is measured only where GCLK crosses 50%, because a failed
  * meas prints an error line.
  if crossed
    meas tran delay TRIG v(clk) VAL=0.9 RISE=1 TARG v(gclk) VAL=0.9 RISE=1
    echo "point $&k width=$&width slew=$&pulseslew measured=$&pulse peak=$&peak share=$&share final=$&final crossed=1 delay=$&delay runt=$&runt"
  else
    echo "point $&k width=$&width slew=$&pulseslew measured=$&pulse peak=$&peak share=$&share final=$&final crossed=0 delay=none runt=$&runt"
  end
  if lowok eq 0
    echo "error: GCLK not low before CLK rises at width $&width"
  end
  let k = k + 1
end

* second simulation of one runt width at a tenth of the step
let width = recheckat
let ramp  = slew / 0.6
let c1 = trise - ramp / 2
let c2 = trise + ramp / 2
let c3 = trise + width - ramp / 2
let c4 = trise + width + ramp / 2
alter @vclk[pwl] = [ 0 0 $&c1 0 $&c2 1.8 $&c3 1.8 $&c4 0 $&tend 0 ]
save clk gclk
tran 0.1p 2n
meas tran peak  MAX v(gclk)
meas tran final FIND v(gclk) AT=$&tfinal
echo "recheck width=$&width step=0.1p peak=$&peak final=$&final"
.endc
.end
