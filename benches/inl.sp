Elkray INL: five detector frames from 0 to 12 pA
.include $ROOT/circuits/channel.spice

* BENCH SOURCES
.include $ROOT/benches/sources.inc

* SHARED SEQUENCER
* The bench clock drives the sequencer's input directly and every channel's clock buffer
* idles. The buffer's sharp edges would set most of the time points of a frame, and the
* power bench and the whole-channel benches run it.
xseq clk rst_n mode mode gain sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d phases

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
.csparam vsup={vdd}

* HEADROOM PROBE
* The OTA's tail is xp12.xcore.xota.tail in the schematic and xp12.xcore.xota_tail in
* the extracted core, where the inner nets of the cell are named flat. One zero-volt
* source goes to each name. The one whose node is not in the netlist makes a node of its
* own that the 1 fS shunt holds at 0 V, so the two add up to the tail voltage, and a sum
* under 0.5 V means that neither reached the tail and voids the run.
vtail_probe_s tail_probe_s xp12.xcore.xota.tail 0
vtail_probe_x tail_probe_x xp12.xcore.xota_tail 0

.control
save v(sync_p12) v(out_p0) v(out_p3) v(out_p6) v(out_p9) v(out_p12) v(xp12.hold) v(xp12.ctia) v(tail_probe_s) v(tail_probe_x)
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
