* rc_gate: an ideal clock gate whose boundary has a closed form. D charges n
* through 10 kohm into 10 fF (tau 100 ps) while c3, CLK through a matched
* 150 ps line, is below half the supply, and n holds while c3 is high.
* c2 is CLK through a matched 50 ps line, and Q = n * c2 / VPWR. The lines
* are lossless LTRA lines: with T lines, ngspice 45 reads outside its memory
* on a second transient in one deck (seen under valgrind) and ended a search
* with signal 11.
.subckt rc_gate CLK D VGND VPWR Q
R1 D r 10k
S1 r n VPWR c3 track
C1 n VGND 10f
O1 CLK VGND c2 VGND line50
R2 c2 VGND 1k
O2 CLK VGND c3 VGND line150
R3 c3 VGND 1k
BQ Q VGND V = V(n) * V(c2) / V(VPWR, VGND)
.model track SW(VT=0.9 VH=0 RON=1 ROFF=1e15)
.model line50 ltra(r=0 g=0 l=50n c=50f len=1)
.model line150 ltra(r=0 g=0 l=150n c=150f len=1)
.ends
