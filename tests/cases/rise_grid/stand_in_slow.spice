* The stand-ins of stand_in.spice with 2 kohm in place of 1 kohm, whose time constants are twice
* those of the hand calculation.
.subckt ab_grid_latch D GATE VGND VNB VPB VPWR Q
Xcore D GATE VGND VPWR Q ab_grid_core r=2k
.ends

.subckt ab_grid_flop CLK D VGND VNB VPB VPWR Q
Xcore D CLK VGND VPWR Q ab_grid_core r=2k
.ends

.subckt ab_grid_core D G VGND VPWR Q r=2k
Bdrive drive VGND v = v(D, VGND) * v(G, VGND) / v(VPWR, VGND)
Rq drive Q {r}
Cq Q VGND 10f
.ends
