* two-input probe cell: A sees 2 fF, B sees 5 fF, Y is a plain resistor load
.subckt cap_probe A B VGND VPWR Y
CA A VGND 2f
CB B VGND 5f
RY Y VGND 10k
.ends
