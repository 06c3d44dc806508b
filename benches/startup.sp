* Elkray bias start-up from zero on a 10 us and a 10 ms supply ramp, and from standby with VDD steady

* FAST RAMP, 10 us
vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
rsupply supply vdd 1
vground vss 0 0
xbias vbn vbp vdd vss vdd vss bias

xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
vtail tail taild 0
xtaild taild taild vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload load vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
vload load loadd 0
xloadd loadd loadd vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
vsink follow sink 0
vfollow follow 0 0.5
xsink sink vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ENABLE EDGE, VDD STEADY
* The supply steps up at the start and the bias is held disabled, as in standby, until the
* enable rises at 100 us; the core then restarts from its zero-current state.
.param t_enable=100u
vsupply3 vdd3 0 {vdd}
ven en3 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd})
ven_b en3_b 0 pwl(0 {vdd} {t_enable} {vdd} {t_enable+1n} 0)
xbias3 vbn3 vbp3 en3 en3_b vdd3 vss bias
xtail3 tail3 vbp3 vdd3 vdd3 sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
vtail3 tail3 taild3 0
xtaild3 taild3 taild3 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.csparam t_enable={t_enable}

* SLOW RAMP, 10 ms
vsupply2 supply2 0 pwl(0 0 1u 0 10.001m {vdd})
rsupply2 supply2 vdd2 1
xbias2 vbn2 vbp2 vdd2 vss vdd2 vss bias

xtail2 tail2 vbp2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
vtail2 tail2 taild2 0
xtaild2 taild2 taild2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2 load2 vbp2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
vload2 load2 loadd2 0
xloadd2 loadd2 loadd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
vsink2 follow sink2 0
xsink2 sink2 vbn2 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Each case takes the last time its tail current sits below 90 % of the settled value, so
* ringing is caught and no measure can fail. A tail that never reaches 2 uA counts as
* never started and reports the whole simulated time after VDD at 90 %.
.control
save v(vdd) v(vdd2) v(vbp) v(vbn) i(vsupply) i(vsupply2) i(vtail) i(vtail2) i(vload) i(vload2) i(vsink)
save i(vtail3) i(vsupply3)

* FAST RAMP
tran 10n 300u 0 50n uic
let last = length(time) - 1
let vfinal = v(vdd)[last]
let itail = i(vtail)
let ifinal = itail[last]
let tvdd = vecmin(time + 1 * (v(vdd) lt 0.9 * vfinal))
let tlow = vecmax(time * (time ge tvdd) * (itail lt 0.9 * ifinal))
* a tail already above 90 % when VDD reaches 90 % has started at that instant
if tlow lt tvdd
  let tlow = tvdd
end
let tfast = tlow - tvdd
if ifinal lt 2u
  let tfast = time[last] - tvdd
end
let fast_us = tfast / 1u
let fast_tail_ua = ifinal / 1u
let iload = i(vload)
let isink = i(vsink)
let fast_load_ua = iload[last] / 1u
let fast_sink_ua = isink[last] / 1u
let ibias = -i(vsupply) - i(vtail) - i(vload)
let fast_bias_ua = ibias[last] / 1u
let fast_vbp = v(vbp)[last]
let fast_vbn = v(vbn)[last]
set fast_us = "$&fast_us"
set fast_tail_ua = "$&fast_tail_ua"
set fast_load_ua = "$&fast_load_ua"
set fast_sink_ua = "$&fast_sink_ua"
set fast_bias_ua = "$&fast_bias_ua"
set fast_vbp = "$&fast_vbp"
set fast_vbn = "$&fast_vbn"

* ENABLE EDGE
* The current while disabled is read just before the edge, and the start from the last
* time after the edge that the tail sits below 90 % of its settled value.
let itail3 = i(vtail3)
let ifinal3 = itail3[last]
let t_off = t_enable - 1u
meas tran off_tail find i(vtail3) at=$&t_off
meas tran off_supply find i(vsupply3) at=$&t_off
let tlow3 = vecmax(time * (time ge t_enable) * (itail3 lt 0.9 * ifinal3))
if tlow3 lt t_enable
  let tlow3 = t_enable
end
let tenable = tlow3 - t_enable
if ifinal3 lt 2u
  let tenable = time[last] - t_enable
end
let enable_us = tenable / 1u
let enable_tail_ua = ifinal3 / 1u
let disabled_tail_na = off_tail / 1n
let disabled_supply_na = -1 * off_supply / 1n
set enable_us = "$&enable_us"
set enable_tail_ua = "$&enable_tail_ua"
set disabled_tail_na = "$&disabled_tail_na"
set disabled_supply_na = "$&disabled_supply_na"

* SLOW RAMP
tran 1u 10.3m 0 2u uic
let last = length(time) - 1
let vfinal = v(vdd2)[last]
let itail = i(vtail2)
let ifinal = itail[last]
let tvdd = vecmin(time + 1 * (v(vdd2) lt 0.9 * vfinal))
let tlow = vecmax(time * (time ge tvdd) * (itail lt 0.9 * ifinal))
* a tail already above 90 % when VDD reaches 90 % has started at that instant
if tlow lt tvdd
  let tlow = tvdd
end
let tslow = tlow - tvdd
if ifinal lt 2u
  let tslow = time[last] - tvdd
end
let slow_us = tslow / 1u
let slow_tail_ua = ifinal / 1u
let ibias = -i(vsupply2) - i(vtail2) - i(vload2)
let slow_bias_ua = ibias[last] / 1u

* FIGURES
let worst = $fast_us
if slow_us gt worst
  let worst = slow_us
end
echo "time_us = $&worst"
echo "fast_us = $fast_us"
echo "slow_us = $&slow_us"
echo "current_ua = $fast_tail_ua"
echo "slow_current_ua = $&slow_tail_ua"
echo "load_ua = $fast_load_ua"
echo "sink_ua = $fast_sink_ua"
echo "bias_ua = $fast_bias_ua"
echo "slow_bias_ua = $&slow_bias_ua"
echo "vbp_v = $fast_vbp"
echo "vbn_v = $fast_vbn"
echo "enable_us = $enable_us"
echo "enable_tail_ua = $enable_tail_ua"
echo "disabled_tail_na = $disabled_tail_na"
echo "disabled_supply_na = $disabled_supply_na"
.endc

.end
