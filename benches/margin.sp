margin: chain delay of ab_dfxtp_sft_1 and of ab_pgen_1 driving ab_dlxtp_p_1 that can be lost before capture at the Liberty setup time fails
* Fixtures: sft is the flip-flop; full is ab_pgen_1 whose P opens eight ab_dlxtp_p_1 and the
* wire that brings P to its max_capacitance; one is ab_pgen_1 with a single ab_dlxtp_p_1. CLK and D
* are straight ramps of the Liberty's sharp transition, 58.55 ps from 20 to 80 %. D arrives at the
* setup time that the corner's Liberty gives, or for the pair the one that OpenSTA builds from
* both cells' arcs. A switch pulls the inner node of the chain's last stage high early, so that the
* chain output falls sooner, as it would with a faster chain, and 11 steps of bisection find the
* earliest switch that still captures both values. The delay lost is the pulse width lost there,
* and the margin is that as a share of the width without the switch, both taken at half supply.
* Figures come out in the order sft, full, one.
.include $ROOT/benches/liberty_points.sp

.param period = 3n
.param data_ramp = {slew_sharp / 0.6}
.param ramp_sft = {slew_sharp / 0.6}
.param ramp_full = {slew_sharp / 0.6}
.param ramp_one = {slew_sharp / 0.6}
.param setup_rise_sft = {sft_setup_rise_sharp}
.param setup_fall_sft = {sft_setup_fall_sharp}
.param setup_rise_full = {full_setup_rise_sharp}
.param setup_fall_full = {full_setup_fall_sharp}
.param setup_rise_one = {one_setup_rise_sharp}
.param setup_fall_one = {one_setup_fall_sharp}

.include $ROOT/benches/pulse_fixtures.inc
.include $ROOT/benches/capture_stimulus.inc
.include $ROOT/benches/chain_switches.inc

.control
set fixtures = ( sft full one )
set pulsed = ( sft full one )
set pairs = ( full one )
set margin_steps = 11
.endc
.include $ROOT/benches/capture_search.inc

.end
