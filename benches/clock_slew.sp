clock_slew: capture and capture margin of ab_dfxtp_sft_1, ab_pgen_1 driving ab_dlxtp_p_1 and ab_dfxtp_tspc_1 at the Liberty max_transition of CLK
* The fixtures of capture.sp and margin.sp, and ab_dfxtp_tspc_1, each with its CLK a straight ramp
* of its own Liberty max_transition from 20 to 80 %. D is a sharp ramp at the setup time that the
* Liberty gives at that CLK transition, or for the pair the one that OpenSTA builds. The margin
* search is the one of margin.sp. Figures come out in the order sft, full, one, tspc.
.include $ROOT/benches/liberty_points.sp

.param period = 8n
.param data_ramp = {slew_sharp / 0.6}
.param ramp_sft = {sft_clk_max / 0.6}
.param ramp_full = {pgen_clk_max / 0.6}
.param ramp_one = {pgen_clk_max / 0.6}
.param ramp_tspc = {tspc_clk_max / 0.6}
.param setup_rise_sft = {sft_setup_rise_max}
.param setup_fall_sft = {sft_setup_fall_max}
.param setup_rise_full = {full_setup_rise_max}
.param setup_fall_full = {full_setup_fall_max}
.param setup_rise_one = {one_setup_rise_max}
.param setup_fall_one = {one_setup_fall_max}
.param setup_rise_tspc = {tspc_setup_rise_max}
.param setup_fall_tspc = {tspc_setup_fall_max}

.include $ROOT/benches/pulse_fixtures.inc
.include $ROOT/benches/capture_stimulus.inc
.include $ROOT/benches/chain_switches.inc

* tspc
Vclk_tspc clk_tspc 0 pulse(0 {vdd} {period / 2 - ramp_tspc / 2} {ramp_tspc} {ramp_tspc} {period / 2 - ramp_tspc} {period})
Vd_tspc d_tspc 0 pwl(0 0 {1.5 * period - setup_rise_tspc - data_ramp / 2} 0 {1.5 * period - setup_rise_tspc + data_ramp / 2} {vdd}
+ {2.5 * period - setup_fall_tspc - data_ramp / 2} {vdd} {2.5 * period - setup_fall_tspc + data_ramp / 2} 0)
Xtspc clk_tspc d_tspc vgnd vgnd vpwr vpwr q_tspc ab_dfxtp_tspc_1
Cq_tspc q_tspc 0 {q_load}

.control
set fixtures = ( sft full one tspc )
set pulsed = ( sft full one )
set pairs = ( full one )
set margin_steps = 11
.endc
.include $ROOT/benches/capture_search.inc

.end
