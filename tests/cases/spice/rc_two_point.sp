RC step response at two load points
* After the input midpoint the output reaches 50% at ln(2) RC and 90% at ln(10) RC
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
  meas tran t90 TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=1.62 RISE=1
  echo "point $&k t50=$&t50 t90=$&t90"
  let k = k + 1
end
.endc
.end
