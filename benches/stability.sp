Elkray loop stability: small steps in auto-zero, reset and integration
.include $ROOT/circuits/channel.spice

* BENCH SOURCES
* Vref steps 2 mV up in auto-zero and 2 mV down in reset;
* a 0.2 fC charge step on IN tests the integrator
vdd_s vdd 0 {vdd}
vref_src vref_s 0 pwl(0 0.7 68.5u 0.7 68.52u 0.702 84u 0.702 84.02u 0.7)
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
ikick in vref pwl(0 0 120.5u 0 120.52u 2n 120.6u 2n 120.62u 0)

* CHANNEL AND DETECTOR
xch vdd 0 vref in tin out clk rst_n mode mode sync channel
cj in vref 1p
rj in vref 1g
cl out 0 5p
csync sync 0 5p
.csparam vsup={vdd}

.control
save v(sync) v(xch.xpath.ctia)
tran 20n 142u 0 50n
let vhalf = vsup / 2
meas tran t0 when v(sync)=$&vhalf rise=1
let ctia = v(xch.xpath.ctia)

* auto-zero loop, step at t0 + 8 us
let ta = t0 + 7.9u
let tb = t0 + 8.1u
let tc = t0 + 17.5u
meas tran az_start find ctia at=$&ta
meas tran az_peak max ctia from=$&tb to=$&tc
meas tran az_end find ctia at=$&tc
let az_over = (az_peak - az_end) / (az_end - az_start)

* reset loop, step at t0 + 23.5 us
let ta = t0 + 23.4u
let tb = t0 + 23.6u
let tc = t0 + 26.8u
meas tran rst_start find ctia at=$&ta
meas tran rst_low min ctia from=$&tb to=$&tc
meas tran rst_end find ctia at=$&tc
let rst_over = (rst_end - rst_low) / (rst_start - rst_end)

* integration loop, charge step at t0 + 60 us, against the line of the dark ramp before it
let ta = t0 + 50u
let tb = t0 + 59.9u
meas tran base_a find ctia at=$&ta
meas tran base_b find ctia at=$&tb
let drift = (base_b - base_a) / (tb - ta)
let step_part = ctia - base_b - drift * (time - tb)
let tb = t0 + 60.1u
let tc = t0 + 80.5u
meas tran int_peak max step_part from=$&tb to=$&tc
meas tran int_end find step_part at=$&tc
let int_over = (int_peak - int_end) / int_end

let worst = max(az_over, max(rst_over, int_over))
let overshoot_pct = 100 * max(worst, 0)
print az_over rst_over int_over overshoot_pct
.endc
.end
