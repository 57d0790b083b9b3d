* A stand-in for ab_pgen_1 at tt_025 (1.80 V) made of ideal switches, resistors and capacitors.
* When CLK reaches 80 % of VDD, P charges through 1 kohm and cd through 30 kohm into 10 fF.
* When cd reaches half of VDD, P discharges through 2 kohm. P has 10 fF of its own.
* CLK's 80 % point comes 0.3 of its full ramp after its 50 % point, which tests the ramp.
.subckt ab_pgen_1 CLK VGND VNB VPB VPWR P
.model clock_high sw vt=1.44 vh=0 ron=0.01 roff=1e12
.model half_vdd sw vt=0.9 vh=0 ron=0.01 roff=1e12

* delay
Scharge VPWR cdr CLK VGND clock_high
Rdelay cdr cd 30k
Cdelay cd VGND 10f
Sreset cd VGND VPWR CLK half_vdd

* pulse
Sclock VPWR up CLK VGND clock_high
Send up upr VPWR cd half_vdd
Rup upr P 1k
Rdown P down 2k
Sdown down VGND cd VGND half_vdd
Rrest P rest 2k
Srest rest VGND VPWR CLK half_vdd
Cout P VGND 10f
.ends
