Elkray model: one channel's frame at 5 pA with the detector
.include $ROOT/circuits/channel.spice

* BENCH SOURCES
.param iph=5p
.include $ROOT/benches/sources.inc
.include $ROOT/benches/analog_clock.inc

* SEQUENCER
* The bench clock drives the sequencer directly and the channel's clock buffer idles,
* because the buffer's edges would set most of the time points of the frame
xseq clk rst_n mode mode gain sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d phases

* CHANNEL AND DETECTOR
vdd_s vdd 0 {vdd}
xch vdd 0 vref in tin out 0 clk_idle sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync channel_path
cj in vref 1p
rj in vref 1g
iph in vref pwl(0 0 1u {iph})
cl out 0 5p
csync sync 0 5p
.csparam vsup={vdd}

.control
save v(out) v(xch.ctia) v(in) v(vref) v(sync)
tran 20n 1.06m 0 200n
let vhalf = vsup / 2
meas tran t0 when v(sync)=$&vhalf rise=1

* CDS samples held at OUT, V_R before S_sh closes again and V_S after it opens at 1042
let tr = t0 + 1000u
let ts = t0 + 1049u
meas tran vr find v(out) at=$&tr
meas tran vs find v(out) at=$&ts
let frame_swing_mv = 1000 * (vs - vr)

* integrator output where S_sh opens
let t_reset = t0 + 41.9u
let t_signal = t0 + 1041.9u
meas tran ctia_r find v(xch.ctia) at=$&t_reset
meas tran ctia_s find v(xch.ctia) at=$&t_signal
let frame_integrator_mv = 1000 * (ctia_s - ctia_r)
print frame_swing_mv frame_integrator_mv

* detector bias over the bias bench's window, and at the end of the frame
let t_from = t0 + 31.9u
let t_to = t0 + 41.9u
let t_end_from = t0 + 1031.9u
let t_end_to = t0 + 1041.9u
let vbias = v(in) - v(vref)
meas tran bias_early avg vbias from=$&t_from to=$&t_to
meas tran bias_late avg vbias from=$&t_end_from to=$&t_end_to
let frame_bias_early_uv = 1e6 * bias_early
let frame_bias_late_uv = 1e6 * bias_late
print frame_bias_early_uv frame_bias_late_uv
let points = length(time)
print points

linearize v(out) v(xch.ctia)
let out = v(out)
let ctia = v(xch.ctia)
set wr_singlescale
set wr_vecnames
wrdata frame.dat out ctia
.endc
.end
