Elkray settling: frames at 5 pA after power-up, after waking from standby and after an overload frame
.include $ROOT/circuits/channel.spice

* BENCH SOURCES
* Every scenario powers up as the power-up bench does, with RST_N held 1.5 ms. Scenario 0
* then runs its frames at 5 pA. Scenario 1 starts with a standby frame (MODE 11); the two
* wake frames follow it and the normal frames after them. Scenario 2 starts with a frame at
* 120 pA, ten times full scale, and runs at 5 pA from the auto-zero of the second frame.
.param scenario=0
.param t_up=11u t_hold=1.5m
.param t_first={t_up+t_hold+0.3u}
.param mode_first={scenario==1 ? vdd : 0}
.param iph_first={scenario==2 ? 120p : 5p}
.param frames={scenario==1 ? 13 : (scenario==2 ? 11 : 10)}
vdd_s vdd 0 pwl(0 0 1u 0 {t_up} {vdd})
vref_src vref_s 0 pwl(0 0 1u 0 {t_up} 0.7)
rref vref_s vref 50
vclk clk_s 0 pulse(0 {vdd} 20.5u 5n 5n 495n 1u)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 {t_up+t_hold+0.2u} 0 {t_up+t_hold+0.205u} {vdd})
rrst rst_s rst_n 1k
vmode mode_s 0 pwl(0 {mode_first} {t_first+500u} {mode_first} {t_first+500.005u} 0)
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
iph in vref pwl(0 0 {t_up} 0 {t_up+1u} {iph_first} {t_first+1055u} {iph_first} {t_first+1055.1u} 5p)
cl out 0 5p
csync sync 0 5p
.csparam vsup={vdd}
.csparam frames={frames}
.csparam t_stop={t_first+frames*1050u+1u}

* Each frame is measured as the frame bench measures one, every 1050 us from the first
* SYNC, since standby and wake frames keep the normal length. The frames with no samples
* (standby, wake) read near zero. The last frame is the reference for the others.
.control
save v(sync) v(out) v(xch.xpath.ctia)
tran 20n $&t_stop 0 200n uic
let vhalf = vsup / 2
meas tran t1 when v(sync)=$&vhalf rise=1
let swing = vector(frames)
let k = 0
while k lt frames
  let tr = t1 + k * 1050u + 1000u
  let ts = t1 + k * 1050u + 1049u
  meas tran vr find v(out) at=$&tr
  meas tran vs find v(out) at=$&ts
  let swing[k] = 1000 * (vs - vr)
  let k = k + 1
end
let last = frames - 1
let k = 0
while k lt frames
  let value = swing[k]
  let difference = 100 * (swing[k] - swing[last]) / swing[last]
  let number = k + 1
  set frame = "$&number"
  echo "frame{$frame}_mv = $&value"
  echo "frame{$frame}_pct = $&difference"
  let k = k + 1
end
.endc
.end
