glitch: excursion of Q while D equals Q and CLK toggles at its Liberty max_transition
* Fixtures: tspc is ab_dfxtp_tspc_1, sft is ab_dfxtp_sft_1, full is ab_pgen_1 whose P opens eight
* ab_dlxtp_p_1 and the wire that brings P to its max_capacitance. CLK is a straight ramp from rail
* to rail in the cell's Liberty max_transition over 0.6, with a period of four ramps and at least
* 3 ns. Edge k rises through half supply at k - 0.5 periods and falls at k periods. Edge 1 stores
* 0, edges 2 to 4 find D = Q = 0, D rises a quarter period after edge 4 falls, edge 5 stores 1,
* and edges 6 to 8 find D = Q = 1. Q is taken as settled three quarters of a period after each
* store, and a Q that is still moving then counts against the cell. The figure is the largest
* distance of Q from its rail from then until D moves, or until the end of edge 8's cycle, as a
* share of VDD, and for full the largest over the eight latches. glitch_pct comes out in the order
* tspc, sft, full.
.include $ROOT/benches/liberty_points.sp

.param data_ramp = {slew_sharp / 0.6}
.param ramp_tspc = {tspc_clk_max / 0.6}
.param ramp_sft = {sft_clk_max / 0.6}
.param ramp_full = {pgen_clk_max / 0.6}
.param period_tspc = {max(4 * ramp_tspc, 3n)}
.param period_sft = {max(4 * ramp_sft, 3n)}
.param period_full = {max(4 * ramp_full, 3n)}

* supplies, and the periods as voltages that the control block can read
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vperiod_tspc period_tspc 0 {period_tspc}
Vperiod_sft period_sft 0 {period_sft}
Vperiod_full period_full 0 {period_full}

* tspc
Vclk_tspc clk_tspc 0 pulse(0 {vdd} {period_tspc / 2 - ramp_tspc / 2} {ramp_tspc} {ramp_tspc} {period_tspc / 2 - ramp_tspc} {period_tspc})
Vd_tspc d_tspc 0 pwl(0 0 {4.25 * period_tspc} 0 {4.25 * period_tspc + data_ramp} {vdd})
Xtspc clk_tspc d_tspc vgnd vgnd vpwr vpwr q_tspc ab_dfxtp_tspc_1
Cq_tspc q_tspc 0 {q_load}

* sft
Vclk_sft clk_sft 0 pulse(0 {vdd} {period_sft / 2 - ramp_sft / 2} {ramp_sft} {ramp_sft} {period_sft / 2 - ramp_sft} {period_sft})
Vd_sft d_sft 0 pwl(0 0 {4.25 * period_sft} 0 {4.25 * period_sft + data_ramp} {vdd})
Xsft clk_sft d_sft vgnd vgnd vpwr vpwr q_sft ab_dfxtp_sft_1
Cq_sft q_sft 0 {q_load}

* full
Vclk_full clk_full 0 pulse(0 {vdd} {period_full / 2 - ramp_full / 2} {ramp_full} {ramp_full} {period_full / 2 - ramp_full} {period_full})
Vd_full d_full 0 pwl(0 0 {4.25 * period_full} 0 {4.25 * period_full + data_ramp} {vdd})
Xgen_full clk_full vgnd vgnd vpwr vpwr pulse_full ab_pgen_1
Cwire_full pulse_full 0 {full_wire}
Xlatch_full0 d_full pulse_full vgnd vgnd vpwr vpwr q_full0 ab_dlxtp_p_1
Xlatch_full1 d_full pulse_full vgnd vgnd vpwr vpwr q_full1 ab_dlxtp_p_1
Xlatch_full2 d_full pulse_full vgnd vgnd vpwr vpwr q_full2 ab_dlxtp_p_1
Xlatch_full3 d_full pulse_full vgnd vgnd vpwr vpwr q_full3 ab_dlxtp_p_1
Xlatch_full4 d_full pulse_full vgnd vgnd vpwr vpwr q_full4 ab_dlxtp_p_1
Xlatch_full5 d_full pulse_full vgnd vgnd vpwr vpwr q_full5 ab_dlxtp_p_1
Xlatch_full6 d_full pulse_full vgnd vgnd vpwr vpwr q_full6 ab_dlxtp_p_1
Xlatch_full7 d_full pulse_full vgnd vgnd vpwr vpwr q_full7 ab_dlxtp_p_1
Cq_full0 q_full0 0 {q_load}
Cq_full1 q_full1 0 {q_load}
Cq_full2 q_full2 0 {q_load}
Cq_full3 q_full3 0 {q_load}
Cq_full4 q_full4 0 {q_load}
Cq_full5 q_full5 0 {q_load}
Cq_full6 q_full6 0 {q_load}
Cq_full7 q_full7 0 {q_load}

.control
set num_threads=1
let supply = @vvpwr[dc]
let period_tspc = @vperiod_tspc[dc]
let period_sft = @vperiod_sft[dc]
let period_full = @vperiod_full[dc]
let longest = period_tspc
if period_sft > longest
  let longest = period_sft
end
if period_full > longest
  let longest = period_full
end
let stop = 8.25 * longest

* The TSPC glitch is a bump of about 100 ps, whose peak longer steps cut by a tenth.
option reltol=1e-4 trtol=1
tran 10p $&stop 0 10p

let last = time[length(time) - 1]
if last < stop - 1e-12
  echo "Error: glitch transient stopped at $&last s of $&stop s"
else
  * distance of Q from its rail, 0 outside the two windows
  foreach fx tspc sft full
    let period = period_{$fx}
    let low_{$fx} = (time ge 1.25 * period) * (time le 4.25 * period)
    let high_{$fx} = (time ge 5.25 * period) * (time le 8.25 * period)
  end
  let worst_tspc = vecmax(low_tspc * abs(v(q_tspc)) + high_tspc * abs(supply - v(q_tspc)))
  let worst_sft = vecmax(low_sft * abs(v(q_sft)) + high_sft * abs(supply - v(q_sft)))
  let worst_full = 0
  foreach latch 0 1 2 3 4 5 6 7
    let excursion = vecmax(low_full * abs(v(q_full{$latch})) + high_full * abs(supply - v(q_full{$latch})))
    if excursion > worst_full
      let worst_full = excursion
    end
  end

  foreach fx tspc sft full
    let worst = worst_{$fx}
    let figure = 100 * worst / supply
    echo "glitch_pct = $&figure"
  end
end
.endc

.end
