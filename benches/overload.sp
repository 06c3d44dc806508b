Elkray overload: a frame at 120 pA, then one at 5 pA, against a channel held at 5 pA
.include $ROOT/circuits/channel.spice

* BENCH SOURCES
.param iph=5p iph_over=120p
.include $ROOT/benches/sources.inc
.include $ROOT/benches/clock.inc

* SHARED SEQUENCER
* The digital bench clock drives the sequencer and every channel's clock buffer
* idles, as in the frame bench.
xseq dclk rst_n mode mode gain sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sequence

* OVERLOADED CHANNEL
* Ten times full scale through the first frame, which starts at 5.5 us, and 5 pA from the
* auto-zero of the second (1060 us), while S_sum holds SUM at Vref.
vdd_o vdd_o 0 {vdd}
xo vdd_o 0 vref in_o tin out_o 0 clk_o sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync_o channel_path
cj_o in_o vref 1p
rj_o in_o vref 1g
iph_o in_o vref pwl(0 0 1u {iph_over} 1060u {iph_over} 1060.1u {iph})
cl_o out_o 0 5p
csync_o sync_o 0 5p

* STEADY CHANNEL
vdd_s vdd_s 0 {vdd}
xs vdd_s 0 vref in_s tin out_s 0 clk_s sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync_s channel_path
cj_s in_s vref 1p
rj_s in_s vref 1g
iph_s in_s vref pwl(0 0 1u {iph})
cl_s out_s 0 5p
.csparam vsup={vdd}

* KLU: with several channels and the extracted core, the default sparse solver took about
* twice as long for the same figures
.option klu

.control
save v(out_o) v(out_s) v(sync_o) v(xo.ctia) v(xs.ctia) v(in_o) v(vref)
tran 20n 2.11m 0 200n
let vhalf = vsup / 2
meas tran t1 when v(sync_o)=$&vhalf rise=1
meas tran t2 when v(sync_o)=$&vhalf rise=2

* OVERLOAD FRAME
* The overload must reach the integrator's top and pull SUM off Vref, or the run shows nothing
let t1_end = t1 + 1050u
meas tran ctia_over max v(xo.ctia) from=$&t1 to=$&t1_end
let sum_off = v(in_o) - v(vref)
meas tran sum_over max sum_off from=$&t1 to=$&t1_end
let over_room_v = vsup - ctia_over
let sum_over_mv = 1000 * sum_over
print over_room_v sum_over_mv

* FIRST FRAME AFTER IT
let tr = t2 + 1000u
let ts = t2 + 1049u
meas tran vr_o find v(out_o) at=$&tr
meas tran vs_o find v(out_o) at=$&ts
meas tran vr_s find v(out_s) at=$&tr
meas tran vs_s find v(out_s) at=$&ts
let swing_after_mv = 1000 * (vs_o - vr_o)
let swing_steady_mv = 1000 * (vs_s - vr_s)
let difference_pct = 100 * (swing_after_mv - swing_steady_mv) / swing_steady_mv
print swing_after_mv swing_steady_mv difference_pct
if over_room_v lt 0.5 and sum_over_mv gt 1
  let error_pct = abs(difference_pct)
  print error_pct
else
  echo "overload: the first frame did not overload the integrator (CTIA $&over_room_v V under VDD, SUM $&sum_over_mv mV off Vref), so no figure"
end

linearize v(out_o) v(out_s) v(xo.ctia) v(in_o)
let out_over = v(out_o)
let out_steady = v(out_s)
let ctia_over = v(xo.ctia)
let sum_over = v(in_o)
set wr_singlescale
set wr_vecnames
wrdata overload.dat out_over out_steady ctia_over sum_over
.endc
.end
