Elkray power: one channel with its sequencer over a normal frame at 5 pA
.include $ROOT/circuits/channel.spice

* The sequencer's XSPICE gates draw no supply current, so this deck gives the channel's
* transistors alone (analog_power_uw). The post script adds the sequencer's share from the
* kit's Liberty tables and the gates' activity over the same frame, and prints power_uw.

* BENCH SOURCES
.param iph=5p
vdd_s vdd 0 {vdd}
.include $ROOT/benches/sources.inc
.include $ROOT/benches/analog_clock.inc

* CHANNEL AND DETECTOR
* The whole channel with its own clock buffer, whose edges are part of the figure
xch vdd 0 vref in tin out clk rst_n mode mode gain sync channel
cj in vref 1p
rj in vref 1g
iph in vref pwl(0 0 1u {iph})
cl out 0 5p
csync sync 0 5p
.csparam vsup={vdd}
.csparam iph_a={iph}

.control
save v(sync) v(out) v(xch.xpath.ctia) v(vref) i(vdd_s)
save v(xch.az_dn) v(xch.sh_d)
tran 20n 1.06m 0 200n
let vhalf = vsup / 2
meas tran t0 when v(sync)=$&vhalf rise=1
let te = t0 + 1050u
meas tran isup avg i(vdd_s) from=$&t0 to=$&te
let analog_power_uw = -1e6 * vsup * isup
let tr = t0 + 1000u
let ts = t0 + 1049u
meas tran vr find v(out) at=$&tr
meas tran vs find v(out) at=$&ts
let swing_mv = 1000 * (vs - vr)
meas tran ctia_top max v(xch.xpath.ctia) from=$&t0 to=$&te
let top_room_v = vsup - ctia_top
print swing_mv top_room_v

* LEVEL CHECK
* The figure also stands only for a working channel. In auto-zero the OTA holds CTIA at
* Vref plus its own offset, a few mV, so CTIA more than 50 mV from Vref just before S_az
* opens means the integrator is not in its loop. The CDS swing must lie in the function
* rows' window, 180 to 310 mV at 5 pA, scaled to the bench's photocurrent.
let taz = t0 + 19u
meas tran ctia_az find v(xch.xpath.ctia) at=$&taz
meas tran vref_az find v(vref) at=$&taz
let az_level_mv = 1000 * (ctia_az - vref_az)
let swing_low_mv = 180 * iph_a / 5p
let swing_high_mv = 310 * iph_a / 5p
print az_level_mv swing_low_mv swing_high_mv
let level_ok = abs(az_level_mv) lt 50 and swing_mv gt swing_low_mv and swing_mv lt swing_high_mv

* FRAME CHECK
* The figure stands only for a whole normal frame: sync comes back after 1050 cycles,
* S_az opens at cycle 20 and S_sh at 42 and 1042, each within 0.1 us.
meas tran t_next when v(sync)=$&vhalf rise=2
meas tran az_open when v(xch.az_dn)=$&vhalf rise=1 from=$&t0
meas tran sh_open_r when v(xch.sh_d)=$&vhalf fall=1 from=$&t0
meas tran sh_open_s when v(xch.sh_d)=$&vhalf fall=2 from=$&t0
let err_sync = abs(t_next - t0 - 1050u)
let err_az = abs(az_open - t0 - 20u)
let err_r = abs(sh_open_r - t0 - 42u)
let err_s = abs(sh_open_s - t0 - 1042u)
let frame_error_us = 1e6 * max(max(err_sync, err_az), max(err_r, err_s))
print frame_error_us
* Both tests are written so that a measurement that failed leaves no figure.
if frame_error_us lt 0.1
  if level_ok
    print analog_power_uw
  else
    echo "power: the channel's levels are off (CTIA $&az_level_mv mV from Vref in auto-zero, swing $&swing_mv mV), so no figure"
  end
else
  echo "power: the sequencer's frame is off by $&frame_error_us us, so no figure"
end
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
