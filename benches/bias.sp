Elkray detector bias after auto-zero, dark
.include $ROOT/circuits/channel.spice

* BENCH SOURCES
vdd_s vdd 0 {vdd}
vref_src vref_s 0 0.7
rref vref_s vref 50
vclk clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 60.2u 0 60.205u {vdd})
rrst rst_s rst_n 1k
vmode mode_s 0 0
rmode mode_s mode 1k
vtin tin_s 0 0.7
rtin tin_s tin 150meg
ctin tin 0 2p

* CHANNEL AND DETECTOR
xch vdd 0 vref in tin out clk rst_n mode mode sync channel
cj in vref 1p
rj in vref 1g
cl out 0 5p
csync sync 0 5p
.csparam vsup={vdd}

.control
save v(in) v(vref) v(sync) v(xch.xpath.xcore.inm)
tran 20n 104u 0 100n
let vhalf = vsup / 2
meas tran t0 when v(sync)=$&vhalf rise=1
let t_az = t0 + 19.8u
let t_from = t0 + 32u
let t_to = t0 + 42u
let vbias = v(in) - v(vref)
let vstored = v(xch.xpath.xcore.inm) - v(in)
meas tran before find vstored at=$&t_az
meas tran error avg vbias from=$&t_from to=$&t_to
let before_mv = 1000 * before
let error_mv = 1000 * abs(error)
print before_mv error_mv
.endc
.end
