* The stand-ins of stand_in.spice with the source cut off from Q, so Q never rises.
.subckt ab_grid_latch D GATE VGND VNB VPB VPWR Q
Xcore D GATE VGND VPWR Q ab_grid_core r=1k
.ends

.subckt ab_grid_flop CLK D VGND VNB VPB VPWR Q
Xcore D CLK VGND VPWR Q ab_grid_core r=1k
.ends

.subckt ab_grid_core D G VGND VPWR Q r=1k
Bdrive drive VGND v = v(D, VGND) * v(G, VGND) / v(VPWR, VGND)
Rq Q VGND {r}
Cq Q VGND 10f
.ends
