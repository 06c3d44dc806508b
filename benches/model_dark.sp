Elkray model: detector bias after reset, dark, in either gain range
.include $ROOT/circuits/channel.spice

* BENCH SOURCES
.include $ROOT/benches/sources.inc
.include $ROOT/benches/analog_clock.inc

* SEQUENCER AND CHANNEL
* GAIN low, high gain. The model bench runs the deck again in low gain with a line at the
* start of the control section that takes vgain to VDD, and checks the range from lg.
xseq clk rst_n mode mode gain sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d phases
vdd_s vdd 0 {vdd}
xch vdd 0 vref in tin out 0 clk_idle sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync channel_path
cj in vref 1p
rj in vref 1g
cl out 0 5p
csync sync 0 5p
.csparam vsup={vdd}

.control
save v(in) v(vref) v(sync) v(xch.ctia) v(xch.lg)
tran 20n 80u 0 100n
let vhalf = vsup / 2
meas tran t0 when v(sync)=$&vhalf rise=1

* bias and integrator output where S_sh opens for V_R (cycle 42), and once settled
let t_sample = t0 + 41.9u
let t_from = t0 + 70u
let t_to = t0 + 75u
let vbias = v(in) - v(vref)
meas tran bias_sample find vbias at=$&t_sample
meas tran ctia_sample find v(xch.ctia) at=$&t_sample
meas tran bias_settled avg vbias from=$&t_from to=$&t_to
meas tran ctia_settled avg v(xch.ctia) from=$&t_from to=$&t_to
meas tran lg_sample find v(xch.lg) at=$&t_sample
let dark_sample_uv = 1e6 * bias_sample
let dark_settled_uv = 1e6 * bias_settled
let dark_sample_v = ctia_sample
let dark_settled_v = ctia_settled
let dark_lg_level = lg_sample / vsup
print dark_sample_uv dark_settled_uv dark_sample_v dark_settled_v dark_lg_level
.endc
.end
