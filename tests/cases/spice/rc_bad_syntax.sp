RC step response with a capacitor line ngspice rejects
* C2 carries three values too many
R1 in out 1k
C1 out 0 1p
C2 out 0 1p 2p 3p 4p
V1 in 0 PWL(0 0 10p 0 20p 1.8)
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
