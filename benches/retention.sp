retention: ab_dfxtp_tspc_1, and ab_pgen_1 driving one ab_dlxtp_p_1, hold Q for 1 us with CLK stopped and D opposite
* Fixtures: tspc is ab_dfxtp_tspc_1 alone, one is ab_pgen_1 whose P opens a single ab_dlxtp_p_1.
* Each has four cases in the same transient, a 1 or a 0 captured and CLK then stopped high or low.
* Edge 1 stores the opposite value, so that edge 2 is a real capture. Once every pulse has closed,
* D starts towards the opposite value, and the hold of 1 us begins. CLK of the stopped-high cases
* falls half a period after the hold, and every case sees the next rising edge a period after it.
* A case holds for as long as Q stays within 10 % of VDD of its stored level from the start of the
* hold, at most for the hold. A case whose Q leaves that band between the end of the hold and the
* next edge, or is more than 10 % of VDD away from the new D a period after that edge, holds for
* 0 us, which no row passes. held_us is the least of the four cases, for tspc and then for one.
.include $ROOT/benches/liberty_points.sp

.param period = 3n
.param ramp = {slew_sharp / 0.6}
.param hold = 1u
.param edge1 = {period / 2}
.param edge2 = {1.5 * period}
.param set_at = {1.25 * period}
.param flip_at = {2.5 * period}
.param hold_end = {flip_at + hold}
.param stop_high = {hold_end + period / 2}
.param edge_next = {hold_end + period}

* supplies, and the times that the control block reads
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vperiod period_seconds 0 {period}
Vramp ramp_seconds 0 {ramp}
Vhold hold_seconds 0 {hold}

* CLK stopped high or low after edge 2
Vclk_high clk_high 0 pwl(0 0 {edge1 - ramp / 2} 0 {edge1 + ramp / 2} {vdd} {period - ramp / 2} {vdd} {period + ramp / 2} 0
+ {edge2 - ramp / 2} 0 {edge2 + ramp / 2} {vdd} {stop_high - ramp / 2} {vdd} {stop_high + ramp / 2} 0
+ {edge_next - ramp / 2} 0 {edge_next + ramp / 2} {vdd})
Vclk_low clk_low 0 pwl(0 0 {edge1 - ramp / 2} 0 {edge1 + ramp / 2} {vdd} {period - ramp / 2} {vdd} {period + ramp / 2} 0
+ {edge2 - ramp / 2} 0 {edge2 + ramp / 2} {vdd} {2 * period - ramp / 2} {vdd} {2 * period + ramp / 2} 0
+ {edge_next - ramp / 2} 0 {edge_next + ramp / 2} {vdd})

* D for a captured 1 and a captured 0
Vd_1 d_1 0 pwl(0 0 {set_at - ramp / 2} 0 {set_at + ramp / 2} {vdd} {flip_at} {vdd} {flip_at + ramp} 0)
Vd_0 d_0 0 pwl(0 {vdd} {set_at - ramp / 2} {vdd} {set_at + ramp / 2} 0 {flip_at} 0 {flip_at + ramp} {vdd})

* tspc
Xtspc_1h clk_high d_1 vgnd vgnd vpwr vpwr q_tspc_1h ab_dfxtp_tspc_1
Xtspc_1l clk_low d_1 vgnd vgnd vpwr vpwr q_tspc_1l ab_dfxtp_tspc_1
Xtspc_0h clk_high d_0 vgnd vgnd vpwr vpwr q_tspc_0h ab_dfxtp_tspc_1
Xtspc_0l clk_low d_0 vgnd vgnd vpwr vpwr q_tspc_0l ab_dfxtp_tspc_1
Cq_tspc_1h q_tspc_1h 0 {q_load}
Cq_tspc_1l q_tspc_1l 0 {q_load}
Cq_tspc_0h q_tspc_0h 0 {q_load}
Cq_tspc_0l q_tspc_0l 0 {q_load}

* one
Xgen_one_1h clk_high vgnd vgnd vpwr vpwr pulse_one_1h ab_pgen_1
Xgen_one_1l clk_low vgnd vgnd vpwr vpwr pulse_one_1l ab_pgen_1
Xgen_one_0h clk_high vgnd vgnd vpwr vpwr pulse_one_0h ab_pgen_1
Xgen_one_0l clk_low vgnd vgnd vpwr vpwr pulse_one_0l ab_pgen_1
Xlatch_one_1h d_1 pulse_one_1h vgnd vgnd vpwr vpwr q_one_1h ab_dlxtp_p_1
Xlatch_one_1l d_1 pulse_one_1l vgnd vgnd vpwr vpwr q_one_1l ab_dlxtp_p_1
Xlatch_one_0h d_0 pulse_one_0h vgnd vgnd vpwr vpwr q_one_0h ab_dlxtp_p_1
Xlatch_one_0l d_0 pulse_one_0l vgnd vgnd vpwr vpwr q_one_0l ab_dlxtp_p_1
Cq_one_1h q_one_1h 0 {q_load}
Cq_one_1l q_one_1l 0 {q_load}
Cq_one_0h q_one_0h 0 {q_load}
Cq_one_0l q_one_0l 0 {q_load}

.control
set num_threads=1
let supply = @vvpwr[dc]
let band = 0.1 * supply
let period_now = @vperiod[dc]
let ramp_now = @vramp[dc]
let hold_now = @vhold[dc]
let hold_us = hold_now * 1e6
let hold_start = 2.5 * period_now
let hold_stop = hold_start + hold_now
let quiet_stop = hold_stop + period_now - ramp_now / 2
let stop = hold_stop + 2 * period_now

* Steps may grow to 20 ns while nothing moves. The edges are held by the truncation error,
* tightened because the default tolerances shorten the pulse by 5 ps at this step.
option reltol=1e-4 trtol=1
tran 10p $&stop 0 20n

let last = time[length(time) - 1]
if last < stop - 1e-12
  echo "Error: retention transient stopped at $&last s of $&stop s"
else
  let index = vector(length(time))
  let watched = (time ge hold_start) * (time le quiet_stop)
  foreach fx tspc one
    let least = hold_us
    foreach stored 1 0
      foreach stopped h l
        * first sample outside the band, and the crossing before it
        let q = v(q_{$fx}_{$stored}{$stopped})
        let distance = abs(q - $stored * supply)
        let outside = (distance gt band) * watched
        let first = vecmin(outside * index + (1 - outside) * length(time))
        let held = hold_us
        if first < length(time)
          let before = first - 1
          let t_first = time[first]
          let t_before = time[before]
          let crossing = hold_start
          if t_before ge hold_start
            let d_before = distance[before]
            let d_first = distance[first]
            let crossing = t_before + (band - d_before) * (t_first - t_before) / (d_first - d_before)
          end
          let held = (crossing - hold_start) * 1e6
          if crossing ge hold_stop
            let held = 0
          end
        end

        * the next edge must capture the opposite value
        let q_end = q[length(time) - 1]
        let miss = abs(q_end - (1 - $stored) * supply)
        if miss > band
          let held = 0
        end
        if held < least
          let least = held
        end
      end
    end
    echo "held_us = $&least"
  end
end
.endc

.end
