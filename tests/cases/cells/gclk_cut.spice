* gclk_cut: an ideal clock gate whose GCLK comes late near the setup
* boundary. The enable node n and its hold are those of rc_gate: GATE charges
* n through 10 kohm into 10 fF (tau 100 ps) while c3, CLK through a matched
* 150 ps line, is below half the supply, and n holds while c3 is high. The
* drive n * c2 / VPWR (c2 is CLK through a matched 50 ps line) reaches GCLK
* through 5 kohm into 10 fF (tau 50 ps) and an ideal buffer, so a held n just
* above 90% of VDD brings GCLK to 90% late but in full. With CLK high for
* only P + 100 ps, c2 falls before such a late GCLK reaches 90% and keeps its
* peak below it. The lines are lossless LTRA lines, as in rc_gate, because
* T lines made ngspice 45 read outside its memory on a second transient in
* one deck.
.subckt gclk_cut CLK GATE VGND VPWR GCLK
R1 GATE r 10k
S1 r n VPWR c3 track
C1 n VGND 10f
O1 CLK VGND c2 VGND line50
R2 c2 VGND 1k
O2 CLK VGND c3 VGND line150
R3 c3 VGND 1k
BA a VGND V = V(n) * V(c2) / V(VPWR, VGND)
R4 a g 5k
C4 g VGND 10f
EQ GCLK VGND g VGND 1
.model track SW(VT=0.9 VH=0 RON=1 ROFF=1e15)
.model line50 ltra(r=0 g=0 l=50n c=50f len=1)
.model line150 ltra(r=0 g=0 l=150n c=150f len=1)
.ends
