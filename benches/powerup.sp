Elkray power-up: the supply and Vref ramp from zero, RST_N held low, then two frames at 5 pA
.include $ROOT/circuits/channel.spice

* BENCH SOURCES
* VDD, Vref and TIN ramp from 1 to 11 us, as the start-up bench's fast ramp. The clock
* starts once VDD is up, and RST_N rises t_hold after VDD reaches its level, 1.5 ms as the
* datasheet asks; the first frame starts on the next clock edge.
.param t_up=11u t_hold=1.5m
vdd_s vdd 0 pwl(0 0 1u 0 {t_up} {vdd})
vref_src vref_s 0 pwl(0 0 1u 0 {t_up} 0.7)
rref vref_s vref 50
vclk clk_s 0 pulse(0 {vdd} 20.5u 5n 5n 495n 1u)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 {t_up+t_hold+0.2u} 0 {t_up+t_hold+0.205u} {vdd})
rrst rst_s rst_n 1k
vmode mode_s 0 0
rmode mode_s mode 1k
vgain gain_s 0 0
rgain gain_s gain 1k
vtin tin_s 0 pwl(0 0 1u 0 {t_up} 0.7)
rtin tin_s tin 150meg
ctin tin 0 2p

* CHANNEL AND DETECTOR
xch vdd 0 vref in tin out clk rst_n mode mode gain sync channel
cj in vref 1p
rj in vref 1g
iph in vref 5p
cl out 0 5p
csync sync 0 5p
.csparam vsup={vdd}
.csparam t_stop={t_up+t_hold+2.11m}

* Both frames are measured as the frame bench measures one. The second frame follows the
* first without a reset, as in the two-frame run of the design notes, so a first frame
* still carrying the power-up shows as a difference between the two swings.
.control
save v(sync) v(out) v(xch.xpath.ctia) v(vdd)
tran 20n $&t_stop 0 200n uic
let vhalf = vsup / 2
meas tran t1 when v(sync)=$&vhalf rise=1
meas tran t2 when v(sync)=$&vhalf rise=2
let start_us = 1e6 * t1
let tr1 = t1 + 1000u
let ts1 = t1 + 1049u
let tr2 = t2 + 1000u
let ts2 = t2 + 1049u
meas tran vr1 find v(out) at=$&tr1
meas tran vs1 find v(out) at=$&ts1
meas tran vr2 find v(out) at=$&tr2
meas tran vs2 find v(out) at=$&ts2
let swing1_mv = 1000 * (vs1 - vr1)
let swing2_mv = 1000 * (vs2 - vr2)
let difference_pct = 100 * (swing2_mv - swing1_mv) / swing1_mv
print start_us swing1_mv swing2_mv difference_pct
.endc
.end
