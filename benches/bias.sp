Elkray detector bias after auto-zero, dark
.include $ROOT/circuits/channel.spice

* BENCH SOURCES
vdd_s vdd 0 {vdd}
vref_src vref_s 0 0.7
rref vref_s vref 50
vclk clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 5.2u 0 5.205u {vdd})
rrst rst_s rst_n 1k
vmode mode_s 0 0
rmode mode_s mode 1k
vtin tin_s 0 0.7
rtin tin_s tin 150meg
ctin tin 0 2p

* CHANNEL AND DETECTOR
* The bench clock drives the sequencer directly and the channel's clock buffer idles,
* because its edges would set most of the time points of this mismatch bench
xseq clk rst_n mode mode sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn phases
xch vdd 0 vref in tin out 0 clk_idle sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn sync channel_path
cj in vref 1p
rj in vref 1g
cl out 0 5p
csync sync 0 5p
.csparam vsup={vdd}

* GMIN
* The configuration sets gmin; the gmin check reruns the bench a hundred times lower
.param gmin_run=1e-15
.csparam gmin_run={gmin_run}

.control
option gmin=$&gmin_run
save v(in) v(vref) v(sync) v(xch.xcore.inm)
tran 20n 49u 0 100n
let vhalf = vsup / 2
meas tran t0 when v(sync)=$&vhalf rise=1
let t_az = t0 + 19.8u
* 10 us from just under 5 us after S_rst opens, ending before the S_sh edge at cycle 42
let t_from = t0 + 31.9u
let t_to = t0 + 41.9u
let vbias = v(in) - v(vref)
let vstored = v(xch.xcore.inm) - v(in)
meas tran before find vstored at=$&t_az
meas tran error avg vbias from=$&t_from to=$&t_to
let before_mv = 1000 * before
let error_mv = 1000 * abs(error)
print before_mv error_mv
.endc
.end
