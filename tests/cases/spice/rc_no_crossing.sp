RC step response with a level the output never reaches
* tnever targets 2.5 V on a 1.8 V step, so ngspice cannot measure it
R1 in out 1k
C1 out 0 1p
V1 in 0 PWL(0 0 10p 0 20p 1.8)
.control
set num_threads=1
let k = 0
foreach cval 1p 2p
  alter C1 $cval
  tran 1p 10n
  meas tran t50 TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 RISE=1
  meas tran tnever TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=2.5 RISE=1
  echo "point $&k t50=$&t50 tnever=$&tnever"
  let k = k + 1
end
.endc
.end
