Elkray power: one channel with its sequencer over a normal frame at 5 pA
.include $ROOT/circuits/channel.spice

* BENCH SOURCES
.param iph=5p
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
xch vdd 0 vref in tin out clk rst_n mode mode sync channel
cj in vref 1p
rj in vref 1g
iph in vref pwl(0 0 1u {iph})
cl out 0 5p
csync sync 0 5p
.csparam vsup={vdd}

.control
save v(sync) v(out) v(xch.xpath.ctia) i(vdd_s)
tran 20n 1.06m 0 200n
let vhalf = vsup / 2
meas tran t0 when v(sync)=$&vhalf rise=1
let te = t0 + 1050u
meas tran isup avg i(vdd_s) from=$&t0 to=$&te
let power_uw = -1e6 * vsup * isup
let tr = t0 + 1000u
let ts = t0 + 1049u
meas tran vr find v(out) at=$&tr
meas tran vs find v(out) at=$&ts
let swing_mv = 1000 * (vs - vr)
meas tran ctia_top max v(xch.xpath.ctia) from=$&t0 to=$&te
let top_room_v = vsup - ctia_top
print power_uw swing_mv top_room_v
let points = length(time)
print points
linearize v(out) v(xch.xpath.ctia)
let out = v(out)
let ctia = v(xch.xpath.ctia)
set wr_singlescale
set wr_vecnames
wrdata frame.dat out ctia
.endc
.end
