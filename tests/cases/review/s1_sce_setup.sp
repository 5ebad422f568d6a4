sdfxtp_1 SCE rising setup to CLK, bisected in two side states
* ---------------------------------------------------------------------------
* s1_sce_setup.sp  SCE setup of sdfxtp_1 in two side states
* ---------------------------------------------------------------------------
* run_probes.sh puts the PDK path in place of $PDK_ROOT and cuts the kit
* subcircuit into the run folder beside this deck.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sky130_fd_sc_hd__sdfxtp_1.spice
.temp 25

* supplies
Vvpwr vpwr 0 1.8
Vvgnd vgnd 0 0

* inputs, reshaped per point by alter
Vclk clk 0 pwl(0 0 1n 0)
Vsce sce 0 pwl(0 0 1n 0)
Vd   d   0 0
Vscd scd 0 1.8

Xdut clk d scd sce vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__sdfxtp_1
Cload q 0 5f

.control
set num_threads=1

* stimulus figures
let vdd        = 1.8
let ramp       = 0.1n / 0.6
let tload      = 0.5n
let tfall      = 1.5n
let tcapture   = 3n
let tbefore    = 2.5n
let tcheck     = 4.5n
let tend       = 6n
let setupmax   = 800p
let setupmin   = -200p
let resolution = 1p

* Every vector is declared here, before the first tran, so that it lives in
* the const plot and keeps its value when each tran opens a new plot.
let dlevel     = 0
let scdlevel   = 0
let expect     = 0
let setup      = 0
let lo         = 0
let hi         = 0
let n          = 0
let k          = 0
let pass       = 0
let startok    = 0
let bracketok  = 0
let scestart   = 0
let sceend     = 0
let c1         = 0
let c2         = 0
let c3         = 0
let c4         = 0
let c5         = 0
let c6         = 0

* clock with load edge, fall and capture edge
let c1 = tload - ramp / 2
let c2 = tload + ramp / 2
let c3 = tfall - ramp / 2
let c4 = tfall + ramp / 2
let c5 = tcapture - ramp / 2
let c6 = tcapture + ramp / 2
alter @vclk[pwl] = [ 0 0 $&c1 0 $&c2 1.8 $&c3 1.8 $&c4 0 $&c5 0 $&c6 1.8 $&tend 1.8 ]

* side state a (D=0, SCD=1), then b (D=1, SCD=0)
foreach dvalue 0 1.8
  let dlevel   = $dvalue
  let scdlevel = vdd - dlevel
  let expect   = scdlevel
  if dlevel lt vdd / 2
    set state = a
  else
    set state = b
  end
  alter @vd[dc]   = $&dlevel
  alter @vscd[dc] = $&scdlevel

  * Two bracket points come first (setupmax must pass, setupmin must
  * fail), then the interval is halved until it is within resolution.
  let lo = setupmin
  let hi = setupmax
  let n = 0
  let bracketok = 1
  while (n lt 2) or (hi - lo gt resolution)
    if n eq 0
      let setup = setupmax
    else
      if n eq 1
        let setup = setupmin
      else
        let setup = (lo + hi) / 2
      end
    end
    let scestart = tcapture - setup - ramp / 2
    let sceend   = tcapture - setup + ramp / 2
    alter @vsce[pwl] = [ 0 0 $&scestart 0 $&sceend 1.8 $&tend 1.8 ]
    save clk sce q
    tran 1p 5n

    * The comparisons use gt and lt because > in a control line is
    * taken as output redirection.
    meas tran qbefore FIND v(q) AT=$&tbefore
    meas tran qafter  FIND v(q) AT=$&tcheck
    meas tran tsetup TRIG v(sce) VAL=0.9 RISE=1 TARG v(clk) VAL=0.9 RISE=2
    let startok = abs(qbefore - dlevel) lt 0.1 * vdd
    let pass    = abs(qafter - expect) lt 0.1 * vdd
    echo "point $&k state=$state setup=$&setup measured=$&tsetup qbefore=$&qbefore qafter=$&qafter pass=$&pass"
    if startok eq 0
      echo "error: state $state did not load D before the capture edge"
    end

    if n eq 0
      if pass eq 0
        let bracketok = 0
      end
    else
      if n eq 1
        if pass eq 1
          let bracketok = 0
        end
      else
        if pass eq 1
          let hi = setup
        else
          let lo = setup
        end
      end
    end
    if bracketok eq 0
      echo "error: state $state setup bracket $&setupmin to $&setupmax does not hold"
      break
    end
    let n = n + 1
    let k = k + 1
  end
  echo "result state=$state setup=$&hi failing=$&lo runs=$&n"

  * second simulation of both bracket ends at a tenth of the step
  foreach bound hi lo
    let setup = $bound
    let scestart = tcapture - setup - ramp / 2
    let sceend   = tcapture - setup + ramp / 2
    alter @vsce[pwl] = [ 0 0 $&scestart 0 $&sceend 1.8 $&tend 1.8 ]
    save clk sce q
    tran 0.1p 5n
    meas tran qafter FIND v(q) AT=$&tcheck
    let pass = abs(qafter - expect) lt 0.1 * vdd
    echo "recheck state=$state setup=$&setup step=0.1p qafter=$&qafter pass=$&pass"
  end
end
.endc
.end
