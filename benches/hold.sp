hold: hold time against the CLK rise of ab_dfxtp_sft_1 and of ab_pgen_1 driving ab_dlxtp_p_1, simulated and from the Liberty
* The fixtures of capture.sp, with a sharp CLK. Edge k crosses half supply at (k - 0.5) periods.
* Edge 1 stores 0. D rises a quarter period ahead of edge 2 and falls back hold_fall after it, and
* Q must hold the 1. Edge 3 stores 1 again. D falls a quarter period ahead of edge 4 and rises back
* hold_rise after it, and Q must hold the 0. Each sense is named by D's change after the edge, as
* in the Liberty's hold tables. A first run with D back 600 ps after the edge must hold, a second
* with D back 300 ps ahead of it must not, and 11 steps of bisection then find the least hold of
* each fixture and sense.
*
* hold_ps is the greater of the simulated hold and the hold that a user is given: the flop's
* Liberty hold, or for the pair the hold against CLK that OpenSTA builds from both cells' arcs.
* Where a bracket end gives the wrong answer the search is undecided, and the bench prints an
* error line and no figure, which voids the run. Figures come out in the order sft, full, one.
.include $ROOT/benches/liberty_points.sp

.param period = 3n
.param data_ramp = {slew_sharp / 0.6}
.param ramp_sft = {slew_sharp / 0.6}
.param ramp_full = {slew_sharp / 0.6}
.param ramp_one = {slew_sharp / 0.6}
.param hold_fall_sft = 600p
.param hold_rise_sft = 600p
.param hold_fall_full = 600p
.param hold_rise_full = 600p
.param hold_fall_one = 600p
.param hold_rise_one = 600p

.include $ROOT/benches/pulse_fixtures.inc

* D of each fixture
Vd_sft d_sft 0 pwl(0 0 {1.25 * period - data_ramp / 2} 0 {1.25 * period + data_ramp / 2} {vdd}
+ {1.5 * period + hold_fall_sft - data_ramp / 2} {vdd} {1.5 * period + hold_fall_sft + data_ramp / 2} 0
+ {2.25 * period - data_ramp / 2} 0 {2.25 * period + data_ramp / 2} {vdd}
+ {3.25 * period - data_ramp / 2} {vdd} {3.25 * period + data_ramp / 2} 0
+ {3.5 * period + hold_rise_sft - data_ramp / 2} 0 {3.5 * period + hold_rise_sft + data_ramp / 2} {vdd})
Vd_full d_full 0 pwl(0 0 {1.25 * period - data_ramp / 2} 0 {1.25 * period + data_ramp / 2} {vdd}
+ {1.5 * period + hold_fall_full - data_ramp / 2} {vdd} {1.5 * period + hold_fall_full + data_ramp / 2} 0
+ {2.25 * period - data_ramp / 2} 0 {2.25 * period + data_ramp / 2} {vdd}
+ {3.25 * period - data_ramp / 2} {vdd} {3.25 * period + data_ramp / 2} 0
+ {3.5 * period + hold_rise_full - data_ramp / 2} 0 {3.5 * period + hold_rise_full + data_ramp / 2} {vdd})
Vd_one d_one 0 pwl(0 0 {1.25 * period - data_ramp / 2} 0 {1.25 * period + data_ramp / 2} {vdd}
+ {1.5 * period + hold_fall_one - data_ramp / 2} {vdd} {1.5 * period + hold_fall_one + data_ramp / 2} 0
+ {2.25 * period - data_ramp / 2} 0 {2.25 * period + data_ramp / 2} {vdd}
+ {3.25 * period - data_ramp / 2} {vdd} {3.25 * period + data_ramp / 2} 0
+ {3.5 * period + hold_rise_one - data_ramp / 2} 0 {3.5 * period + hold_rise_one + data_ramp / 2} {vdd})

* Liberty holds, read by the control block from these sources
Vlib_rise_sft lib_rise_sft 0 {sft_hold_fall_sharp}
Vlib_fall_sft lib_fall_sft 0 {sft_hold_rise_sharp}
Vlib_rise_full lib_rise_full 0 {full_hold_fall_sharp}
Vlib_fall_full lib_fall_full 0 {full_hold_rise_sharp}
Vlib_rise_one lib_rise_one 0 {one_hold_fall_sharp}
Vlib_fall_one lib_fall_one 0 {one_hold_rise_sharp}

.control
setplot const
let supply = @vvpwr[dc]
let period_now = @vperiod[dc]
let before2 = 1.25 * period_now
let before3 = 2.25 * period_now
let before4 = 3.25 * period_now
let stop = 4.3 * period_now
let finish = stop + 50e-12
let latest = 600e-12
let earliest = -300e-12
foreach fx sft full one
  foreach sense rise fall
    let low_{$sense}_{$fx} = earliest
    let high_{$sense}_{$fx} = latest
    let now_{$sense}_{$fx} = latest
    let passed_{$sense}_{$fx} = 0
    let undecided_{$sense}_{$fx} = 0
  end
end

* run 0 at the late end, run 1 at the early end, then bisection
let step = 0
while step < 13
  reset
  tran 10p $&finish
  foreach fx sft full one
    meas tran q_before2_{$fx} find v(q_{$fx}) at=$&before2
    meas tran q_before3_{$fx} find v(q_{$fx}) at=$&before3
    meas tran q_before4_{$fx} find v(q_{$fx}) at=$&before4
    meas tran q_end_{$fx} find v(q_{$fx}) at=$&stop
    let first = q_before2_{$fx}
    let second = q_before3_{$fx}
    let third = q_before4_{$fx}
    let last = q_end_{$fx}
    let const.passed_fall_{$fx} = 0
    if first < 0.1 * supply & second > 0.9 * supply
      let const.passed_fall_{$fx} = 1
    end
    let const.passed_rise_{$fx} = 0
    if third > 0.9 * supply & last < 0.1 * supply
      let const.passed_rise_{$fx} = 1
    end
  end

  foreach fx sft full one
    foreach sense rise fall
      let passed = passed_{$sense}_{$fx}
      if step = 0
        if passed < 1
          let const.undecided_{$sense}_{$fx} = 1
        end
      end
      if step = 1
        if passed > 0
          let const.undecided_{$sense}_{$fx} = 1
        end
      end
      if step > 1
        if passed > 0
          let const.high_{$sense}_{$fx} = now_{$sense}_{$fx}
        else
          let const.low_{$sense}_{$fx} = now_{$sense}_{$fx}
        end
      end
      let const.now_{$sense}_{$fx} = (low_{$sense}_{$fx} + high_{$sense}_{$fx}) / 2
      if step = 0
        let const.now_{$sense}_{$fx} = earliest
      end
      let point = now_{$sense}_{$fx}
      alterparam hold_{$sense}_{$fx} = $&point
    end
  end
  let const.step = step + 1
end

* figures, in the order sft, full, one, unless a search is undecided
let undecided_any = 0
foreach fx sft full one
  foreach sense rise fall
    let undecided = undecided_{$sense}_{$fx}
    if undecided > 0
      echo "Error: hold: the $sense search of $fx is undecided"
      let undecided_any = 1
    end
  end
end
if undecided_any = 0
  foreach fx sft full one
    let simulated = high_rise_{$fx}
    let fall_simulated = high_fall_{$fx}
    if fall_simulated > simulated
      let simulated = fall_simulated
    end
    let library = @vlib_rise_{$fx}[dc]
    let fall_library = @vlib_fall_{$fx}[dc]
    if fall_library > library
      let library = fall_library
    end
    let figure = simulated
    if library > figure
      let figure = library
    end
    let figure = figure * 1e12
    echo "hold_ps = $&figure"
    let figure = simulated * 1e12
    echo "simulated_hold_ps = $&figure"
    let figure = library * 1e12
    echo "liberty_hold_ps = $&figure"
  end
end
.endc

.end
