RC step response with PWL time points out of order
* the source steps back from 20p to 10p
R1 in out 1k
C1 out 0 1p
V1 in 0 PWL(0 0 20p 0 10p 1.8)
.control
set num_threads=1
let k = 0
foreach cval 1p 2p
  alter C1 $cval
  tran 1p 10n
  meas tran t50 TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 RISE=1
  echo "point $&k t50=$&t50"
  let k = k + 1
end
.endc
.end
