Elkray detector bias after auto-zero, dark, averaged over the integration of a frame that follows another
.include $ROOT/circuits/channel.spice

* BENCH SOURCES
* The clock runs in two bursts, each up to cycle 45 of its frame, so that the channel then
* holds its integration state with no clock edge, which would set most of the time points.
* RST_N restarts the sequencer 50 ns before the second burst, when a free-running sequencer
* would start the next frame, so the second frame follows 1050 us of the first. Of a
* whole first frame only S_sh's V_S tracking (cycles 1002 to 1041) and S_rst's closing
* after it (cycles 1043 to 1048) are missing; the dark integrator sits within a few mV of
* Vref at that point either way. In 30 ns of reset the channel is in its auto-zero state,
* as at any frame start.
.param frame2=1055.5u
vdd_s vdd 0 {vdd}
vref_src vref_s 0 0.7
rref vref_s vref 50
vclk clk_s clk_second pulse(0 {vdd} 0.5u 5n 5n 495n 1u 51) $ five edges in reset, then cycles 0 to 45
vclk_second clk_second 0 pulse(0 {vdd} {frame2} 5n 5n 495n 1u 46)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 5.2u 0 5.205u {vdd} {frame2-50n} {vdd} {frame2-45n} 0 {frame2-20n} 0 {frame2-15n} {vdd})
rrst rst_s rst_n 1k
vmode mode_s 0 0
rmode mode_s mode 1k
vgain gain_s 0 0
rgain gain_s gain 1k
vtin tin_s 0 0.7
rtin tin_s tin 150meg
ctin tin 0 2p
.csparam t_stop={frame2+1003u}

* CHANNEL AND DETECTOR
* The bench clock drives the sequencer directly and the channel's clock buffer idles
xseq clk rst_n mode mode gain sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d phases
xch vdd 0 vref in tin out 0 clk_idle sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync channel_path
cj in vref 1p
rj in vref 1g
cl out 0 5p
csync sync 0 5p
.csparam vsup={vdd}

* GMIN
* The configuration sets gmin; the gmin check reruns the bench a hundred times lower
.param gmin_run=1e-15
.csparam gmin_run={gmin_run}

* The bias is averaged from the S_sh edge that holds V_R (cycle 42) to cycle 1002, where
* S_sh would close again for V_S. Both frames must be found, or the run is void.
.control
option gmin=$&gmin_run
save v(in) v(vref) v(sync) v(xch.xcore.inm)
tran 20n $&t_stop 0 10u
let vhalf = vsup / 2
meas tran t1 when v(sync)=$&vhalf rise=1
meas tran t2 when v(sync)=$&vhalf rise=2
let frame_us = 1e6 * (t2 - t1)
let t_az = t2 + 19.8u
let t_from = t2 + 42u
let t_to = t2 + 1002u
let vbias = v(in) - v(vref)
let vstored = v(xch.xcore.inm) - v(in)
meas tran before find vstored at=$&t_az
meas tran error avg vbias from=$&t_from to=$&t_to
let before_mv = 1000 * before
let error_mv = 1000 * abs(error)
let error_signed_uv = 1e6 * error
print frame_us before_mv error_signed_uv error_mv
.endc
.end
