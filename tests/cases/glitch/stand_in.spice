* Stand-ins for benches/glitch.sp: two ideal master-slave flops, a pulse generator made of a delayed
* copy of CLK, and two ideal latches, whose Q the test disturbs.
*
* While CLK (GATE for a latch) lies between 15 % and 85 % of VDD, Q is moved off its rail towards
* the other by low_* of VDD when it stores 0 and by high_* when it stores 1. Q also follows D by
* the share apart_* of their difference, which a bench must leave out because D then differs from
* Q. A master or latch stops taking D at dead_*, and the flops' Q turns into nan at nan_at.

.model stand_in_switch sw vt={vdd / 2} vh=0.01 ron=100 roff=1e15

.subckt ab_dfxtp_tspc_1 CLK D VGND VNB VPB VPWR Q
Bcontrol open VGND v = time < {dead_tspc} ? v(VPWR) - v(CLK) : 0
Smaster D master open VGND stand_in_switch
Cmaster master VGND 10f
Ebuffer buffered VGND master VGND 1
Sslave buffered slave CLK VGND stand_in_switch
Cslave slave VGND 10f
Bq Q VGND v = v(slave) + {apart_tspc} * (v(D) - v(slave))
+ + {vdd} * min(1, 8 * v(CLK) / {vdd} * (1 - v(CLK) / {vdd}))
+ * ((1 - v(slave) / {vdd}) * {low_tspc} - v(slave) / {vdd} * {high_tspc})
+ + (time < {nan_at} ? 0 : sqrt(-1))
.ends

.subckt ab_dfxtp_sft_1 CLK D VGND VNB VPB VPWR Q
Bcontrol open VGND v = time < {dead_sft} ? v(VPWR) - v(CLK) : 0
Smaster D master open VGND stand_in_switch
Cmaster master VGND 10f
Ebuffer buffered VGND master VGND 1
Sslave buffered slave CLK VGND stand_in_switch
Cslave slave VGND 10f
Bq Q VGND v = v(slave) + {apart_sft} * (v(D) - v(slave))
+ + {vdd} * min(1, 8 * v(CLK) / {vdd} * (1 - v(CLK) / {vdd}))
+ * ((1 - v(slave) / {vdd}) * {low_sft} - v(slave) / {vdd} * {high_sft})
.ends

.subckt ab_pgen_1 CLK VGND VNB VPB VPWR P
Rdelay CLK delayed 10k
Cdelay delayed VGND 100f
Bp P VGND v = {vdd} * 0.25 * (1 + tanh((v(CLK) - {vdd / 2}) / 0.05)) * (1 - tanh((v(delayed) - {vdd / 2}) / 0.05))
.ends

.subckt ab_dlxtp_p_1 D GATE VGND VNB VPB VPWR Q
Bcontrol open VGND v = time < {dead_latch} ? v(GATE) : 0
Sthrough D held open VGND stand_in_switch
Cheld held VGND 10f
Bq Q VGND v = v(held) + {apart_latch} * (v(D) - v(held))
+ + {vdd} * min(1, 8 * v(GATE) / {vdd} * (1 - v(GATE) / {vdd}))
+ * ((1 - v(held) / {vdd}) * {low_latch} - v(held) / {vdd} * {high_latch})
.ends

.subckt ab_dlxtp_p_1_odd D GATE VGND VNB VPB VPWR Q
Sthrough D held GATE VGND stand_in_switch
Cheld held VGND 10f
Bq Q VGND v = v(held)
+ + {vdd} * min(1, 8 * v(GATE) / {vdd} * (1 - v(GATE) / {vdd}))
+ * ((1 - v(held) / {vdd}) * {low_odd} - v(held) / {vdd} * {high_odd})
.ends
