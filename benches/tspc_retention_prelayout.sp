ab_dfxtp_tspc_1 retention with CLK stopped high or low before layout, corner file in $ABLAT_CORNER
* A corner file must begin with its .lib line, because ngspice 45 loses the kit's subcircuits when an included file begins with a comment.
.include $ABLAT_CORNER
.include ../cells/ab_dfxtp_tspc_1.cdl

* input driver
.subckt driver in out VPWR VGND
XP1 mid in VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN1 mid in VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 out mid VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN2 out mid VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* supplies
* Each cell has its own VPWR source, so that its current while the clock is stopped can be read on its own.
Vvpwr vpwr 0 {supply}
Vvgnd vgnd 0 0
Vvpwr_q1highsame vpwr_q1highsame 0 {supply}
Vvpwr_q1highopposite vpwr_q1highopposite 0 {supply}
Vvpwr_q1lowsame vpwr_q1lowsame 0 {supply}
Vvpwr_q1lowopposite vpwr_q1lowopposite 0 {supply}
Vvpwr_q0highsame vpwr_q0highsame 0 {supply}
Vvpwr_q0highopposite vpwr_q0highopposite 0 {supply}
Vvpwr_q0lowsame vpwr_q0lowsame 0 {supply}
Vvpwr_q0lowopposite vpwr_q0lowopposite 0 {supply}

* clocks
* The edge at 2 ns stores the opposite value, so that the edge at 6 ns is a real capture.
Vclkhigh clkhigh_src 0 pwl(0 0 2n 0 2.05n {supply} 4n {supply} 4.05n 0 6n 0 6.05n {supply})
Vclklow clklow_src 0 pwl(0 0 2n 0 2.05n {supply} 4n {supply} 4.05n 0 6n 0 6.05n {supply} 8n {supply} 8.05n 0)
Xclkhighdrv clkhigh_src clkhigh vpwr vgnd driver
Xclklowdrv clklow_src clklow vpwr vgnd driver

* data
* D is either held or driven to the opposite value at 20 ns, then held until 1020 ns.
Vd1same d1same_src 0 pwl(0 0 4.5n 0 4.55n {supply})
Vd1opposite d1opposite_src 0 pwl(0 0 4.5n 0 4.55n {supply} 20n {supply} 20.05n 0)
Vd0same d0same_src 0 pwl(0 {supply} 4.5n {supply} 4.55n 0)
Vd0opposite d0opposite_src 0 pwl(0 {supply} 4.5n {supply} 4.55n 0 20n 0 20.05n {supply})
Xd1samedrv d1same_src d1same vpwr vgnd driver
Xd1oppositedrv d1opposite_src d1opposite vpwr vgnd driver
Xd0samedrv d0same_src d0same vpwr vgnd driver
Xd0oppositedrv d0opposite_src d0opposite vpwr vgnd driver

* devices under test
Xq1highsame clkhigh d1same vgnd vgnd vpwr_q1highsame vpwr_q1highsame q1highsame ab_dfxtp_tspc_1
Xq1highopposite clkhigh d1opposite vgnd vgnd vpwr_q1highopposite vpwr_q1highopposite q1highopposite ab_dfxtp_tspc_1
Xq1lowsame clklow d1same vgnd vgnd vpwr_q1lowsame vpwr_q1lowsame q1lowsame ab_dfxtp_tspc_1
Xq1lowopposite clklow d1opposite vgnd vgnd vpwr_q1lowopposite vpwr_q1lowopposite q1lowopposite ab_dfxtp_tspc_1
Xq0highsame clkhigh d0same vgnd vgnd vpwr_q0highsame vpwr_q0highsame q0highsame ab_dfxtp_tspc_1
Xq0highopposite clkhigh d0opposite vgnd vgnd vpwr_q0highopposite vpwr_q0highopposite q0highopposite ab_dfxtp_tspc_1
Xq0lowsame clklow d0same vgnd vgnd vpwr_q0lowsame vpwr_q0lowsame q0lowsame ab_dfxtp_tspc_1
Xq0lowopposite clklow d0opposite vgnd vgnd vpwr_q0lowopposite vpwr_q0lowopposite q0lowopposite ab_dfxtp_tspc_1
Cq1highsame q1highsame 0 5f
Cq1highopposite q1highopposite 0 5f
Cq1lowsame q1lowsame 0 5f
Cq1lowopposite q1lowopposite 0 5f
Cq0highsame q0highsame 0 5f
Cq0highopposite q0highopposite 0 5f
Cq0lowsame q0lowsame 0 5f
Cq0lowopposite q0lowopposite 0 5f

.tran 1p 1020n 0 1n

* distance of Q from its rail, 10 ns to 1020 ns
.meas tran supply_volts find v(vpwr) at=1n
.meas tran qdev_stored1_clkhigh_dsame max par('v(vpwr)-v(q1highsame)') from=10n to=1020n
.meas tran qdev_stored1_clkhigh_dopposite max par('v(vpwr)-v(q1highopposite)') from=10n to=1020n
.meas tran qdev_stored1_clklow_dsame max par('v(vpwr)-v(q1lowsame)') from=10n to=1020n
.meas tran qdev_stored1_clklow_dopposite max par('v(vpwr)-v(q1lowopposite)') from=10n to=1020n
.meas tran qdev_stored0_clkhigh_dsame max v(q0highsame) from=10n to=1020n
.meas tran qdev_stored0_clkhigh_dopposite max v(q0highopposite) from=10n to=1020n
.meas tran qdev_stored0_clklow_dsame max v(q0lowsame) from=10n to=1020n
.meas tran qdev_stored0_clklow_dopposite max v(q0lowopposite) from=10n to=1020n

* supply current of each cell, 100 ns to 1020 ns
.meas tran idd_stored1_clkhigh_dsame avg par('-i(vvpwr_q1highsame)') from=100n to=1020n
.meas tran idd_stored1_clkhigh_dopposite avg par('-i(vvpwr_q1highopposite)') from=100n to=1020n
.meas tran idd_stored1_clklow_dsame avg par('-i(vvpwr_q1lowsame)') from=100n to=1020n
.meas tran idd_stored1_clklow_dopposite avg par('-i(vvpwr_q1lowopposite)') from=100n to=1020n
.meas tran idd_stored0_clkhigh_dsame avg par('-i(vvpwr_q0highsame)') from=100n to=1020n
.meas tran idd_stored0_clkhigh_dopposite avg par('-i(vvpwr_q0highopposite)') from=100n to=1020n
.meas tran idd_stored0_clklow_dsame avg par('-i(vvpwr_q0lowsame)') from=100n to=1020n
.meas tran idd_stored0_clklow_dopposite avg par('-i(vvpwr_q0lowopposite)') from=100n to=1020n

.control
set num_threads=1
.endc

.end
