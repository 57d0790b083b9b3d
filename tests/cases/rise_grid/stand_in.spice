* Stand-ins for rise_grid.py whose Q rise can be worked out by hand.
* A behavioural source gives the product of D and the clock or enable pin over VPWR, so it follows
* whichever of the two moves while the other is high, and Q is that source through 1 kohm into 10 fF
* of its own and the load. Q is then an RC response to the input's straight ramp. The flop is a
* latch open while CLK is high, which the check's sequence cannot tell from a flop.
.subckt ab_grid_latch D GATE VGND VNB VPB VPWR Q
Xcore D GATE VGND VPWR Q ab_grid_core r=1k
.ends

.subckt ab_grid_flop CLK D VGND VNB VPB VPWR Q
Xcore D CLK VGND VPWR Q ab_grid_core r=1k
.ends

.subckt ab_grid_core D G VGND VPWR Q r=1k
Bdrive drive VGND v = v(D, VGND) * v(G, VGND) / v(VPWR, VGND)
Rq drive Q {r}
Cq Q VGND 10f
.ends
