* Stand-ins for benches/retention.sp: an ideal master-slave flop, a pulse generator made of a
* delayed copy of CLK, and an ideal latch, with a leak on each storage node that the test sets.
*
* From hold_start to leak_stop, a storage node that no switch drives moves towards a target that
* lies amp_* of VDD from its stored value in the direction of D, with the time constant tau_* of
* its case. The stored value is taken as the opposite of D, which holds during the hold. With amp
* above 0.1, Q leaves the band of 10 % of VDD tau * ln(amp / (amp - 0.1)) into the hold, and with
* amp below 0.1 it never does. A master or latch stops taking D at dead_*, and the flop's Q turns
* into nan at nan_at.

.model stand_in_switch sw vt={vdd / 2} vh=0.01 ron=100 roff=1e15

.subckt ab_dfxtp_tspc_1 CLK D VGND VNB VPB VPWR Q
Bcontrol open VGND v = time < {dead_tspc} ? v(VPWR) - v(CLK) : 0
Smaster D master open VGND stand_in_switch
Cmaster master VGND 10f
Bleak_master VGND master i = (time > {hold_start} && time < {leak_stop}) * 10f
+ * ({vdd} - v(D) + {amp_tspc} * (2 * v(D) - {vdd}) - v(master))
+ / (v(D) < {vdd / 2} ? (v(CLK) > {vdd / 2} ? {tau_tspc_1h} : {tau_tspc_1l})
+ : (v(CLK) > {vdd / 2} ? {tau_tspc_0h} : {tau_tspc_0l}))
Ebuffer buffered VGND master VGND 1
Sslave buffered slave CLK VGND stand_in_switch
Cslave slave VGND 10f
Bleak_slave VGND slave i = (time > {hold_start} && time < {leak_stop}) * 10f
+ * ({vdd} - v(D) + {amp_tspc} * (2 * v(D) - {vdd}) - v(slave))
+ / (v(D) < {vdd / 2} ? (v(CLK) > {vdd / 2} ? {tau_tspc_1h} : {tau_tspc_1l})
+ : (v(CLK) > {vdd / 2} ? {tau_tspc_0h} : {tau_tspc_0l}))
Bq Q VGND v = v(slave) + (time < {nan_at} ? 0 : sqrt(-1))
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
Bleak VGND held i = (time > {hold_start} && time < {leak_stop}) * 10f
+ * ({vdd} - v(D) + {amp_latch} * (2 * v(D) - {vdd}) - v(held))
+ / (v(D) < {vdd / 2} ? {tau_latch_1} : {tau_latch_0})
Eq Q VGND held VGND 1
.ends
