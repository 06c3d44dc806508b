Elkray test mode: three inject frames in each range and a force-mode Vref sweep
.include $ROOT/circuits/channel.spice

* BENCH SOURCES
* Frames start at 60.5, 140.5 and 220.5 us (inject, high gain), 300.5 us (force), and
* 380.5, 460.5 and 540.5 us (inject, low gain). TIN steps 10, 20 and 30 mV below Vref in
* the auto-zero of the high-gain inject frames, and 50, 100 and 150 mV in the low-gain ones,
* five times more for the five times larger Cint, so the ramps are the same.
vdd_s vdd 0 {vdd}
* Vref holds 0.70 V for the first sample of the force frame and then rises 0.1 V at
* cycle 12.25 and every 10 cycles after, midway between clock edges; it returns to 0.70 V
* at cycle 76.27, after the force frame's last level
vref_src vref_s 0 pwl(0 0.7 312.75u 0.7 312.77u 0.8 322.75u 0.8 322.77u 0.9 332.75u 0.9 332.77u 1.0
+ 342.75u 1.0 342.77u 1.1 352.75u 1.1 352.77u 1.2 362.75u 1.2 362.77u 1.3 376.75u 1.3 376.77u 0.7)
rref vref_s vref 50
vclk clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 60.2u 0 60.205u {vdd})
rrst rst_s rst_n 1k
vmode1 mode1_s 0 pwl(0 0 260u 0 260.005u {vdd} 370u {vdd} 370.005u 0)
rmode1 mode1_s mode1 1k
vmode0 mode0_s 0 pwl(0 {vdd} 260u {vdd} 260.005u 0 370u 0 370.005u {vdd})
rmode0 mode0_s mode0 1k
vgain gain_s 0 pwl(0 0 370u 0 370.005u {vdd})
rgain gain_s gain 1k

* TEST PAD
* 150 MOhm off chip with a bench ammeter, 2 pF of pad
.param cpad=2p
vtin tin_s 0 pwl(0 0.7 61.5u 0.7 61.52u 0.69 141.5u 0.69 141.52u 0.68 221.5u 0.68 221.52u 0.67
+ 381.5u 0.67 381.52u 0.65 461.5u 0.65 461.52u 0.6 541.5u 0.6 541.52u 0.55)
rtin tin_s tin_r 150meg
vamm tin_r tin 0
ctin tin 0 {cpad}

* CHANNEL AND DETECTOR
xch vdd 0 vref in tin out clk rst_n mode1 mode0 gain sync channel
cj in vref 1p
rj in vref 1g
cl out 0 5p
csync sync 0 5p

* KLU: with several channels and the extracted core, the default sparse solver took about
* twice as long for the same figures
.option klu

.control
save v(out) v(sync) v(mode0) v(mode1) v(gain) v(tin_s) v(vref) v(in) v(xch.xpath.ctia) v(xch.xpath.hold) i(vamm)
+ @ctin[i] @cj[i]
tran 20n 622u 0 100n
let t = time
let sync = v(sync)
let out = v(out)
let tin_level = v(tin_s)
let vref = v(vref)
let sum = v(in)
let ctia = v(xch.xpath.ctia)
let hold = v(xch.xpath.hold)
* currents that leave SUM other than through the feedback
let i_test = @ctin[i] - i(vamm)
let i_detector = @cj[i] + (v(in) - v(vref)) / 1g
set wr_singlescale
set wr_vecnames
let mode0 = v(mode0)
let mode1 = v(mode1)
let gain = v(gain)
wrdata testmode.dat sync mode0 mode1 gain out tin_level vref sum ctia hold i_test i_detector
.endc
.end
