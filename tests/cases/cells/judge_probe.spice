* judge_probe: one output of ideal parts for each outcome of the constraint
* judge, with heights set by the global parameters kf, ks, fs, kp and dip.
* QF is kf * n * c2 / VPWR, where n is D through 1 kohm into 10 fF while CLK
* is below half the supply and holds while CLK is high, and c2 is CLK through
* a matched 50 ps line. QS is ks * (VPWR - CLK) + fs * D. QP is kp * CLK less
* dip * (c100 - c300), a dip from 100 ps to 300 ps after CLK rises.
.subckt judge_probe CLK D VGND VPWR QF QS QP
R1 D r 1k
S1 r n VPWR CLK track
C1 n VGND 10f
O1 CLK VGND c2 VGND line50
R2 c2 VGND 1k
BF QF VGND V = {kf} * V(n) * V(c2) / V(VPWR, VGND)

BS QS VGND V = {ks} * V(VPWR, CLK) + {fs} * V(D)

O2 CLK VGND c100 VGND line100
R3 c100 VGND 1k
O3 CLK VGND c300 VGND line300
R4 c300 VGND 1k
BP QP VGND V = {kp} * V(CLK) - {dip} * V(c100, c300)

* Lossless 1 kohm lines, delay len * sqrt(l c). The T element is avoided
* because ngspice 45 can read outside its heap blocks when a deck with a T
* line runs a second transient.
.model line50 ltra(r=0 g=0 l=50n c=50f len=1)
.model line100 ltra(r=0 g=0 l=100n c=100f len=1)
.model line300 ltra(r=0 g=0 l=300n c=300f len=1)
.model track SW(VT=0.9 VH=0 RON=1 ROFF=1e15)
.ends
