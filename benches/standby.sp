Elkray standby: one channel with its sequencer held in standby, supply current over a whole standby frame
.include $ROOT/circuits/channel.spice

* The sequencer's XSPICE gates draw no supply current, so this deck gives the channel's
* transistors alone (analog_current_ua). The post script adds the sequencer's share from the
* kit's Liberty tables over a standby frame, in which only the frame counter runs.

* BENCH SOURCES
* MODE 11 from the start, so the first frame (5.5 us) is already a standby frame. The
* figure is taken over the second, once the bias has gone and the held gates have followed it.
vdd_s vdd 0 {vdd}
vref_src vref_s 0 0.7
rref vref_s vref 50
.include $ROOT/benches/clock.inc
* The sequencer takes the digital bench clock, and the channel's clock buffer gets an analog
* clock in step with it from 1000.5 us, so that the buffer's sharp edges, which set most of
* the time points, start only shortly before the measured frame.
vclk_buffer clk_buffer_s 0 pulse(0 {vdd} 1000.5u 5n 5n 495n 1u)
rclk_buffer clk_buffer_s clk_channel 1k
vrst rst_s 0 pwl(0 0 5.2u 0 5.205u {vdd})
rrst rst_s rst_n 1k
vmode mode_s 0 {vdd}
rmode mode_s mode 1k
vgain gain_s 0 0
rgain gain_s gain 1k
vtin tin_s 0 0.7
rtin tin_s tin 150meg
ctin tin 0 2p

* CHANNEL AND DETECTOR
* The whole channel with its own clock buffer, which keeps running in standby; the
* buffer's output drives no load beyond its wire, as in the power bench, whose post
* script adds the flip-flops' clock pins
xseq dclk rst_n mode mode gain sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sequence
xch vdd 0 vref in tin out clk_channel clk_buffer sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync channel_path
cj in vref 1p
rj in vref 1g
cl out 0 5p
csync sync 0 5p
.csparam vsup={vdd}

* KLU: with several channels and the extracted core, the default sparse solver took about
* twice as long for the same figures
.option klu

.control
save v(sync) v(out) v(xch.ctia) v(xch.vbp) v(xch.vbn) v(stby_d) i(vdd_s)
tran 50n 2.11m 0 500n
let vhalf = vsup / 2
meas tran t1 when v(sync)=$&vhalf rise=1
meas tran t2 when v(sync)=$&vhalf rise=2
meas tran t3 when v(sync)=$&vhalf rise=3
meas tran isup avg i(vdd_s) from=$&t2 to=$&t3
let analog_current_ua = -1e6 * isup

* STATE CHECK
* The figure stands only for a channel that the sequencer holds in standby through the
* whole frame: the frame counter keeps its 1050 cycles and the standby phase stays high
* from the first frame on. The bias outputs are printed beside it; a bias that keeps
* running in standby shows in the current itself.
let frame_error_us = 1e6 * max(abs(t2 - t1 - 1050u), abs(t3 - t2 - 1050u))
let t_early = t1 + 2u
meas tran stby_low min v(stby_d) from=$&t_early to=$&t3
meas tran vbp_low min v(xch.vbp) from=$&t2 to=$&t3
meas tran vbn_high max v(xch.vbn) from=$&t2 to=$&t3
let vbp_room_mv = 1000 * (vsup - vbp_low)
let vbn_mv = 1000 * vbn_high
let stby_low_v = stby_low
print frame_error_us stby_low_v vbp_room_mv vbn_mv
if frame_error_us lt 0.1
  if stby_low gt 0.9 * vsup
    print analog_current_ua
  else
    echo "standby: the standby phase fell to $&stby_low_v V within the frames, so no figure"
  end
else
  echo "standby: the frame counter's frames are off by $&frame_error_us us, so no figure"
end
print vsup
.endc
.end
