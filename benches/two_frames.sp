Elkray two consecutive frames at 5 pA: the first frame after reset against a continuous one
.include $ROOT/circuits/channel.spice

* BENCH SOURCES
vdd_s vdd 0 {vdd}
.include $ROOT/benches/sources.inc
.include $ROOT/benches/analog_clock.inc

* CHANNEL AND DETECTOR
xch vdd 0 vref in tin out clk rst_n mode mode gain sync channel
cj in vref 1p
rj in vref 1g
iph in vref pwl(0 0 1u 5p)
cl out 0 5p
csync sync 0 5p
.csparam vsup={vdd}

.control
save v(sync) v(out) v(xch.xpath.ctia)
tran 20n 2.11m 0 200n
let vhalf = vsup / 2
meas tran t1 when v(sync)=$&vhalf rise=1
meas tran t2 when v(sync)=$&vhalf rise=2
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
print swing1_mv swing2_mv difference_pct
.endc
.end
