Elkray frame: detector and ideal channels, dark and 5 pA in high gain, dark and 25 pA in low gain
.include $ROOT/circuits/channel.spice

* BENCH SOURCES
.param iph=5p iph_low=25p
.include $ROOT/benches/sources.inc
.include $ROOT/benches/clock.inc

* SHARED SEQUENCER
* The digital bench clock drives the sequencer and every channel's clock buffer idles.
* The buffer's sharp edges would set most of the time points of a frame, and the power
* bench and the whole-channel benches run it.
xseq dclk rst_n mode mode gain sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sequence

* DETECTOR CHANNEL, DARK
vdd_d0 vdd_d0 0 {vdd}
xd0 vdd_d0 0 vref in_d0 tin out_d0 0 clk_d0 sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync_d0 channel_path
cj_d0 in_d0 vref 1p
rj_d0 in_d0 vref 1g
cl_d0 out_d0 0 5p

* DETECTOR CHANNEL, 5 PA
vdd_d5 vdd_d5 0 {vdd}
xd5 vdd_d5 0 vref in_d5 tin out_d5 0 clk_d5 sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync_d5 channel_path
cj_d5 in_d5 vref 1p
rj_d5 in_d5 vref 1g
iph_d5 in_d5 vref pwl(0 0 1u {iph})
cl_d5 out_d5 0 5p
csync_d5 sync_d5 0 5p

* IDEAL SOURCE CHANNELS
vdd_i0 vdd_i0 0 {vdd}
xi0 vdd_i0 0 vref in_i0 tin out_i0 0 clk_i0 sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync_i0 channel_path
cl_i0 out_i0 0 5p
vdd_i5 vdd_i5 0 {vdd}
xi5 vdd_i5 0 vref in_i5 tin out_i5 0 clk_i5 sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync_i5 channel_path
iph_i5 in_i5 vref pwl(0 0 1u {iph})
cl_i5 out_i5 0 5p

* LOW GAIN
* The low-gain channels take their phases from a sequencer of their own with GAIN high,
* on the same clock and reset, so their frames run in step with the others.
vgain_low gain_low 0 {vdd}
xseq_low dclk rst_n mode mode gain_low sync_l az_l sum_l rst_l sh_l t1_l t2_l t3_l frc_l lg_l hg_l stby_l sequence
vdd_l0 vdd_l0 0 {vdd}
xl0 vdd_l0 0 vref in_l0 tin out_l0 0 clk_l0 sync_l az_l sum_l rst_l sh_l t1_l t2_l t3_l frc_l lg_l hg_l stby_l sync_l0 channel_path
cj_l0 in_l0 vref 1p
rj_l0 in_l0 vref 1g
cl_l0 out_l0 0 5p
vdd_l25 vdd_l25 0 {vdd}
xl25 vdd_l25 0 vref in_l25 tin out_l25 0 clk_l25 sync_l az_l sum_l rst_l sh_l t1_l t2_l t3_l frc_l lg_l hg_l stby_l sync_l25 channel_path
cj_l25 in_l25 vref 1p
rj_l25 in_l25 vref 1g
iph_l25 in_l25 vref pwl(0 0 1u {iph_low})
cl_l25 out_l25 0 5p
vdd_m0 vdd_m0 0 {vdd}
xm0 vdd_m0 0 vref in_m0 tin out_m0 0 clk_m0 sync_l az_l sum_l rst_l sh_l t1_l t2_l t3_l frc_l lg_l hg_l stby_l sync_m0 channel_path
cl_m0 out_m0 0 5p
vdd_m25 vdd_m25 0 {vdd}
xm25 vdd_m25 0 vref in_m25 tin out_m25 0 clk_m25 sync_l az_l sum_l rst_l sh_l t1_l t2_l t3_l frc_l lg_l hg_l stby_l sync_m25 channel_path
iph_m25 in_m25 vref pwl(0 0 1u {iph_low})
cl_m25 out_m25 0 5p

.csparam vsup={vdd}

* HEADROOM PROBE
* The OTA's tail is xd5.xcore.xota.tail in the schematic and xd5.xcore.xota_tail in
* the extracted core, where the inner nets of the cell are named flat. One zero-volt
* source goes to each name. The one whose node is not in the netlist makes a node of its
* own that the 1 fS shunt holds at 0 V, so the two add up to the tail voltage, and a sum
* under 0.5 V means that neither reached the tail and voids the run.
vtail_probe_s tail_probe_s xd5.xcore.xota.tail 0
vtail_probe_x tail_probe_x xd5.xcore.xota_tail 0

* GMIN
* The configuration sets gmin; the gmin check reruns the bench a hundred times lower
.param gmin_run=1e-15
.csparam gmin_run={gmin_run}

* KLU: with several channels and the extracted core, the default sparse solver took about
* twice as long for the same figures
.option klu

.control
option gmin=$&gmin_run
save v(out_d0) v(out_d5) v(out_i0) v(out_i5) v(out_l0) v(out_l25) v(out_m0) v(out_m25) v(sync_d5) v(xl25.ctia) v(xd5.ctia) v(in_d5) v(vref) v(tail_probe_s) v(tail_probe_x)
tran 20n 1.06m 0 200n
let vhalf = vsup / 2
meas tran t0 when v(sync_d5)=$&vhalf rise=1
let tr = t0 + 1000u
let ts = t0 + 1049u
let te = t0 + 1050u
meas tran vr_d0 find v(out_d0) at=$&tr
meas tran vs_d0 find v(out_d0) at=$&ts
meas tran vr_d5 find v(out_d5) at=$&tr
meas tran vs_d5 find v(out_d5) at=$&ts
meas tran vr_i0 find v(out_i0) at=$&tr
meas tran vs_i0 find v(out_i0) at=$&ts
meas tran vr_i5 find v(out_i5) at=$&tr
meas tran vs_i5 find v(out_i5) at=$&ts
let s_d0 = vs_d0 - vr_d0
let s_d5 = vs_d5 - vr_d5
let s_i0 = vs_i0 - vr_i0
let s_i5 = vs_i5 - vr_i5
let efficiency_pct = 100 * (s_d5 - s_d0) / (s_i5 - s_i0)
let swing_mv = 1000 * s_d5
print efficiency_pct swing_mv

* low gain, same frame
meas tran vr_l0 find v(out_l0) at=$&tr
meas tran vs_l0 find v(out_l0) at=$&ts
meas tran vr_l25 find v(out_l25) at=$&tr
meas tran vs_l25 find v(out_l25) at=$&ts
meas tran vr_m0 find v(out_m0) at=$&tr
meas tran vs_m0 find v(out_m0) at=$&ts
meas tran vr_m25 find v(out_m25) at=$&tr
meas tran vs_m25 find v(out_m25) at=$&ts
let s_l0 = vs_l0 - vr_l0
let s_l25 = vs_l25 - vr_l25
let s_m0 = vs_m0 - vr_m0
let s_m25 = vs_m25 - vr_m25
let efficiency_low_pct = 100 * (s_l25 - s_l0) / (s_m25 - s_m0)
let swing_low_mv = 1000 * s_l25
print efficiency_low_pct swing_low_mv

* headroom over the frame
meas tran ctia_top max v(xd5.ctia) from=$&t0 to=$&te
let t_hold = t0 + 45u
meas tran out_bottom min v(out_d5) from=$&t_hold to=$&te
let tail_node = v(tail_probe_s) + v(tail_probe_x)
meas tran tail_high max tail_node from=$&t0 to=$&te
if tail_high lt 0.5
  echo "the tail probe reached no node of this netlist"
  let tail_high = tail_probe_reached_no_node
end
let top_room_v = vsup - ctia_top
let out_bottom_v = out_bottom
let tail_vsd_v = vsup - tail_high
print top_room_v out_bottom_v tail_vsd_v
linearize v(out_d5) v(xd5.ctia) v(out_l25) v(xl25.ctia)
let out = v(out_d5)
let ctia = v(xd5.ctia)
let out_low = v(out_l25)
let ctia_low = v(xl25.ctia)
set wr_singlescale
set wr_vecnames
wrdata frame.dat out ctia out_low ctia_low
.endc
.end
