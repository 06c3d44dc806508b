Elkray INL: five detector frames from 0 to 12 pA in high gain and five from 0 to 60 pA in low gain
.include $ROOT/circuits/channel.spice

* BENCH SOURCES
.include $ROOT/benches/sources.inc
.include $ROOT/benches/clock.inc

* SHARED SEQUENCER
* The digital bench clock drives the sequencer and every channel's clock buffer idles.
* The buffer's sharp edges would set most of the time points of a frame, and the power
* bench and the whole-channel benches run it.
xseq dclk rst_n mode mode gain sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sequence

* DETECTOR CHANNEL, 0 PA
vdd_p0 vdd_p0 0 {vdd}
xp0 vdd_p0 0 vref in_p0 tin out_p0 0 clk_p0 sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync_p0 channel_path
cj_p0 in_p0 vref 1p
rj_p0 in_p0 vref 1g
cl_p0 out_p0 0 5p

* DETECTOR CHANNEL, 3 PA
vdd_p3 vdd_p3 0 {vdd}
xp3 vdd_p3 0 vref in_p3 tin out_p3 0 clk_p3 sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync_p3 channel_path
cj_p3 in_p3 vref 1p
rj_p3 in_p3 vref 1g
cl_p3 out_p3 0 5p
iph_p3 in_p3 vref pwl(0 0 1u 3p)

* DETECTOR CHANNEL, 6 PA
vdd_p6 vdd_p6 0 {vdd}
xp6 vdd_p6 0 vref in_p6 tin out_p6 0 clk_p6 sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync_p6 channel_path
cj_p6 in_p6 vref 1p
rj_p6 in_p6 vref 1g
cl_p6 out_p6 0 5p
iph_p6 in_p6 vref pwl(0 0 1u 6p)

* DETECTOR CHANNEL, 9 PA
vdd_p9 vdd_p9 0 {vdd}
xp9 vdd_p9 0 vref in_p9 tin out_p9 0 clk_p9 sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync_p9 channel_path
cj_p9 in_p9 vref 1p
rj_p9 in_p9 vref 1g
cl_p9 out_p9 0 5p
iph_p9 in_p9 vref pwl(0 0 1u 9p)

* DETECTOR CHANNEL, 12 PA
vdd_p12 vdd_p12 0 {vdd}
xp12 vdd_p12 0 vref in_p12 tin out_p12 0 clk_p12 sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync_p12 channel_path
cj_p12 in_p12 vref 1p
rj_p12 in_p12 vref 1g
cl_p12 out_p12 0 5p
iph_p12 in_p12 vref pwl(0 0 1u 12p)
csync sync_p12 0 5p

* LOW GAIN
* five more channels from 0 to 60 pA on a sequencer of their own with GAIN high, on the
* same clock and reset
vgain_low gain_low 0 {vdd}
xseq_low dclk rst_n mode mode gain_low sync_l az_l sum_l rst_l sh_l t1_l t2_l t3_l frc_l lg_l hg_l stby_l sequence
vdd_l0 vdd_l0 0 {vdd}
xl0 vdd_l0 0 vref in_l0 tin out_l0 0 clk_l0 sync_l az_l sum_l rst_l sh_l t1_l t2_l t3_l frc_l lg_l hg_l stby_l sync_l0 channel_path
cj_l0 in_l0 vref 1p
rj_l0 in_l0 vref 1g
cl_l0 out_l0 0 5p
vdd_l15 vdd_l15 0 {vdd}
xl15 vdd_l15 0 vref in_l15 tin out_l15 0 clk_l15 sync_l az_l sum_l rst_l sh_l t1_l t2_l t3_l frc_l lg_l hg_l stby_l sync_l15 channel_path
cj_l15 in_l15 vref 1p
rj_l15 in_l15 vref 1g
cl_l15 out_l15 0 5p
iph_l15 in_l15 vref pwl(0 0 1u 15p)
vdd_l30 vdd_l30 0 {vdd}
xl30 vdd_l30 0 vref in_l30 tin out_l30 0 clk_l30 sync_l az_l sum_l rst_l sh_l t1_l t2_l t3_l frc_l lg_l hg_l stby_l sync_l30 channel_path
cj_l30 in_l30 vref 1p
rj_l30 in_l30 vref 1g
cl_l30 out_l30 0 5p
iph_l30 in_l30 vref pwl(0 0 1u 30p)
vdd_l45 vdd_l45 0 {vdd}
xl45 vdd_l45 0 vref in_l45 tin out_l45 0 clk_l45 sync_l az_l sum_l rst_l sh_l t1_l t2_l t3_l frc_l lg_l hg_l stby_l sync_l45 channel_path
cj_l45 in_l45 vref 1p
rj_l45 in_l45 vref 1g
cl_l45 out_l45 0 5p
iph_l45 in_l45 vref pwl(0 0 1u 45p)
vdd_l60 vdd_l60 0 {vdd}
xl60 vdd_l60 0 vref in_l60 tin out_l60 0 clk_l60 sync_l az_l sum_l rst_l sh_l t1_l t2_l t3_l frc_l lg_l hg_l stby_l sync_l60 channel_path
cj_l60 in_l60 vref 1p
rj_l60 in_l60 vref 1g
cl_l60 out_l60 0 5p
iph_l60 in_l60 vref pwl(0 0 1u 60p)
.csparam vsup={vdd}

* HEADROOM PROBE
* The OTA's tail is xp12.xcore.xota.tail in the schematic and xp12.xcore.xota_tail in
* the extracted core, where the inner nets of the cell are named flat. One zero-volt
* source goes to each name. The one whose node is not in the netlist makes a node of its
* own that the 1 fS shunt holds at 0 V, so the two add up to the tail voltage, and a sum
* under 0.5 V means that neither reached the tail and voids the run.
vtail_probe_s tail_probe_s xp12.xcore.xota.tail 0
vtail_probe_x tail_probe_x xp12.xcore.xota_tail 0

* KLU: with several channels and the extracted core, the default sparse solver took about
* twice as long for the same figures
.option klu

.control
save v(sync_p12) v(out_p0) v(out_p3) v(out_p6) v(out_p9) v(out_p12) v(xp12.hold)
save v(out_l0) v(out_l15) v(out_l30) v(out_l45) v(out_l60) v(xl60.hold) v(xl60.ctia) v(xp12.ctia) v(tail_probe_s) v(tail_probe_x)
tran 20n 1.06m 0 200n
let vhalf = vsup / 2
meas tran t0 when v(sync_p12)=$&vhalf rise=1
let tr = t0 + 1000u
let ts = t0 + 1049u
meas tran vr0 find v(out_p0) at=$&tr
meas tran vs0 find v(out_p0) at=$&ts
let s0 = vs0 - vr0
meas tran vr3 find v(out_p3) at=$&tr
meas tran vs3 find v(out_p3) at=$&ts
let s3 = vs3 - vr3
meas tran vr6 find v(out_p6) at=$&tr
meas tran vs6 find v(out_p6) at=$&ts
let s6 = vs6 - vr6
meas tran vr9 find v(out_p9) at=$&tr
meas tran vs9 find v(out_p9) at=$&ts
let s9 = vs9 - vr9
meas tran vr12 find v(out_p12) at=$&tr
meas tran vs12 find v(out_p12) at=$&ts
let s12 = vs12 - vr12
meas tran hr find v(xp12.hold) at=$&tr
meas tran hs find v(xp12.hold) at=$&ts
let gain = s12 / (hs - hr)
let d3 = abs(s3 - s0 - 0.25 * (s12 - s0))
let d6 = abs(s6 - s0 - 0.5 * (s12 - s0))
let d9 = abs(s9 - s0 - 0.75 * (s12 - s0))
let inl_pct = 100 * max(d3, max(d6, d9)) / (gain * 0.6)
let swing12_mv = 1000 * s12
print gain swing12_mv inl_pct

* low gain, 0 to 60 pA
meas tran lr0 find v(out_l0) at=$&tr
meas tran ls0 find v(out_l0) at=$&ts
let l0 = ls0 - lr0
meas tran lr15 find v(out_l15) at=$&tr
meas tran ls15 find v(out_l15) at=$&ts
let l15 = ls15 - lr15
meas tran lr30 find v(out_l30) at=$&tr
meas tran ls30 find v(out_l30) at=$&ts
let l30 = ls30 - lr30
meas tran lr45 find v(out_l45) at=$&tr
meas tran ls45 find v(out_l45) at=$&ts
let l45 = ls45 - lr45
meas tran lr60 find v(out_l60) at=$&tr
meas tran ls60 find v(out_l60) at=$&ts
let l60 = ls60 - lr60
meas tran lhr find v(xl60.hold) at=$&tr
meas tran lhs find v(xl60.hold) at=$&ts
let gain_low = l60 / (lhs - lhr)
let e15 = abs(l15 - l0 - 0.25 * (l60 - l0))
let e30 = abs(l30 - l0 - 0.5 * (l60 - l0))
let e45 = abs(l45 - l0 - 0.75 * (l60 - l0))
let inl_low_pct = 100 * max(e15, max(e30, e45)) / (gain_low * 0.6)
let swing60_low_mv = 1000 * l60
print gain_low swing60_low_mv inl_low_pct
meas tran ctia_top_low max v(xl60.ctia) from=$&t0 to=$&ts
let top_room_low_v = vsup - ctia_top_low
print top_room_low_v

* headroom at 12 pA
let te = t0 + 1050u
meas tran ctia_top max v(xp12.ctia) from=$&t0 to=$&te
let tail_node = v(tail_probe_s) + v(tail_probe_x)
meas tran tail_high max tail_node from=$&t0 to=$&te
if tail_high lt 0.5
  echo "the tail probe reached no node of this netlist"
  let tail_high = tail_probe_reached_no_node
end
let t_hold = t0 + 45u
meas tran out_bottom min v(out_p12) from=$&t_hold to=$&te
let top_v = ctia_top
let top_room_v = vsup - ctia_top
let tail_vsd_v = vsup - tail_high
let out_bottom_v = out_bottom
print top_v top_room_v tail_vsd_v out_bottom_v
.endc
.end
