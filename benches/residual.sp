Elkray sample residual: the integrator's settling after S_sh meets a full-swing step on C_H, in both ranges

* Three cores with their S/H and follower. Core a integrates the corner's full-scale charge
* (12 pA for 1 ms, here 1.2 nA for 10 us), then samples it with C_H still at V_R: the V_S
* case. Core b integrates the same charge with S_sh closed throughout, so its hold node is
* the unkicked reference. In the next frame core a samples V_R with C_H a full swing high,
* against core c, which stayed dark. Cores d, e and f do the same in low gain, with the
* low range's full-scale charge (60 pA for 1 ms). The edges follow the sequencer's normal frame, with
* the V_S tracking window as long as SH_S_FIRST to SH_S_LAST.

.param f1=60u f2=170u tclose=62u twin=40u
.param tr=2n

* SUPPLIES, REFERENCE AND BIAS
vdd_s vdd 0 {vdd}
vref_src vref_s 0 0.7
rref vref_s vref 50
xbias vbn vbp vdd 0 vdd 0 bias

* SWITCH GATES
* az and sum_az close in reset and in each frame's auto-zero; rst closes in cycles 22 to 26
* and again from one cycle after V_S to one cycle before the next frame, as in cycles 1043 to 1048
vaz az 0 pwl(0 {vdd} {f1+20u} {vdd} {f1+20u+tr} 0 {f2} 0 {f2+tr} {vdd} {f2+20u} {vdd} {f2+20u+tr} 0)
vazb az_b 0 pwl(0 0 {f1+20u} 0 {f1+20u+tr} {vdd} {f2} {vdd} {f2+tr} 0 {f2+20u} 0 {f2+20u+tr} {vdd})
vsum sum_az 0 pwl(0 {vdd} {f1+21u} {vdd} {f1+21u+tr} 0 {f2} 0 {f2+tr} {vdd} {f2+21u} {vdd} {f2+21u+tr} 0)
vrst rst 0 pwl(0 0 {f1+22u} 0 {f1+22u+tr} {vdd} {f1+27u} {vdd} {f1+27u+tr} 0
+ {f1+tclose+twin+1u} 0 {f1+tclose+twin+1u+tr} {vdd} {f2-1u} {vdd} {f2-1u+tr} 0
+ {f2+22u} 0 {f2+22u+tr} {vdd} {f2+27u} {vdd} {f2+27u+tr} 0)
vcc cc 0 {vdd}

* S_sh: V_R tracking 23 to 42, V_S tracking for twin before its edge; core b tracks throughout
vsh sh 0 pwl(0 {vdd} {f1} {vdd} {f1+tr} 0 {f1+23u} 0 {f1+23u+tr} {vdd} {f1+42u} {vdd} {f1+42u+tr} 0
+ {f1+tclose} 0 {f1+tclose+tr} {vdd} {f1+tclose+twin} {vdd} {f1+tclose+twin+tr} 0
+ {f2+23u} 0 {f2+23u+tr} {vdd} {f2+42u} {vdd} {f2+42u+tr} 0)
vshb sh_b 0 pwl(0 0 {f1} 0 {f1+tr} {vdd} {f1+23u} {vdd} {f1+23u+tr} 0 {f1+42u} 0 {f1+42u+tr} {vdd}
+ {f1+tclose} {vdd} {f1+tclose+tr} 0 {f1+tclose+twin} 0 {f1+tclose+twin+tr} {vdd}
+ {f2+23u} {vdd} {f2+23u+tr} 0 {f2+42u} 0 {f2+42u+tr} {vdd})
vshr shr 0 pwl(0 {vdd} {f1} {vdd} {f1+tr} 0 {f1+23u} 0 {f1+23u+tr} {vdd}
+ {f1+tclose+twin} {vdd} {f1+tclose+twin+tr} 0
+ {f2+23u} 0 {f2+23u+tr} {vdd} {f2+42u} {vdd} {f2+42u+tr} 0)
vshrb shr_b 0 pwl(0 0 {f1} 0 {f1+tr} {vdd} {f1+23u} {vdd} {f1+23u+tr} 0
+ {f1+tclose+twin} 0 {f1+tclose+twin+tr} {vdd}
+ {f2+23u} {vdd} {f2+23u+tr} 0 {f2+42u} 0 {f2+42u+tr} {vdd})

* CORE A, KICKED
xcore_a in_a vref ctia_a az az_b sum_az rst cc 0 vdd vdd vbp vdd 0 core
xcds_a ctia_a hold_a sh sh_b vdd 0 cds
xfol_a hold_a out_a vbn vdd 0 follower
cj_a in_a vref 1p
rj_a in_a vref 1g
iq_a in_a vref pwl(0 0 {f1+45u} 0 {f1+45.1u} 1.2n {f1+55u} 1.2n {f1+55.1u} 0)
cl_a out_a 0 5p

* CORE B, TRACKING REFERENCE
xcore_b in_b vref ctia_b az az_b sum_az rst cc 0 vdd vdd vbp vdd 0 core
xcds_b ctia_b hold_b shr shr_b vdd 0 cds
xfol_b hold_b out_b vbn vdd 0 follower
cj_b in_b vref 1p
rj_b in_b vref 1g
iq_b in_b vref pwl(0 0 {f1+45u} 0 {f1+45.1u} 1.2n {f1+55u} 1.2n {f1+55.1u} 0)
cl_b out_b 0 5p

* CORE C, DARK
xcore_c in_c vref ctia_c az az_b sum_az rst cc 0 vdd vdd vbp vdd 0 core
xcds_c ctia_c hold_c sh sh_b vdd 0 cds
xfol_c hold_c out_c vbn vdd 0 follower
cj_c in_c vref 1p
rj_c in_c vref 1g
cl_c out_c 0 5p

* CORE D, KICKED, LOW GAIN
xcore_d in_d vref ctia_d az az_b sum_az rst cc vdd 0 0 vbp vdd 0 core
xcds_d ctia_d hold_d sh sh_b vdd 0 cds
xfol_d hold_d out_d vbn vdd 0 follower
cj_d in_d vref 1p
rj_d in_d vref 1g
iq_d in_d vref pwl(0 0 {f1+45u} 0 {f1+45.1u} 6n {f1+55u} 6n {f1+55.1u} 0)
cl_d out_d 0 5p

* CORE E, TRACKING REFERENCE, LOW GAIN
xcore_e in_e vref ctia_e az az_b sum_az rst cc vdd 0 0 vbp vdd 0 core
xcds_e ctia_e hold_e shr shr_b vdd 0 cds
xfol_e hold_e out_e vbn vdd 0 follower
cj_e in_e vref 1p
rj_e in_e vref 1g
iq_e in_e vref pwl(0 0 {f1+45u} 0 {f1+45.1u} 6n {f1+55u} 6n {f1+55.1u} 0)
cl_e out_e 0 5p

* CORE F, DARK, LOW GAIN
xcore_f in_f vref ctia_f az az_b sum_az rst cc vdd 0 0 vbp vdd 0 core
xcds_f ctia_f hold_f sh sh_b vdd 0 cds
xfol_f hold_f out_f vbn vdd 0 follower
cj_f in_f vref 1p
rj_f in_f vref 1g
cl_f out_f 0 5p

.csparam t_open_s={f1+tclose+twin}
.csparam t_open_r={f2+42u}
.csparam t_close_s={f1+tclose}

.control
save v(hold_a) v(hold_b) v(hold_c) v(ctia_a) v(ctia_b) v(ctia_c) v(hold_d) v(hold_e) v(hold_f)
tran 10n 220u 0 100n
let diff_s = v(hold_a) - v(hold_b)
let diff_r = v(hold_a) - v(hold_c)
let diff_s_low = v(hold_d) - v(hold_e)
let diff_r_low = v(hold_d) - v(hold_f)

* residuals held after each opening edge
let t_s = t_open_s + 1u
let t_r = t_open_r + 1u
meas tran res_s find diff_s at=$&t_s
meas tran res_r find diff_r at=$&t_r
meas tran swing_v find v(hold_b) at=$&t_s
meas tran base_v find v(hold_c) at=$&t_s
let step_v = swing_v - base_v

* settling of the V_S kick, for the time constant
let t1 = t_close_s + 10u
let t2 = t_close_s + 20u
let t3 = t_close_s + 30u
meas tran kick_1 find diff_s at=$&t1
meas tran kick_2 find diff_s at=$&t2
meas tran kick_3 find diff_s at=$&t3
* the integrator must take the full-scale charge, or the residuals mean nothing: this
* measure fails, and voids the run, when core b's hold node never climbs 0.3 V
let t_pre = t_close_s - 18u
meas tran base_b find v(hold_b) at=$&t_pre
let full_level = base_b + 0.3
meas tran t_full when v(hold_b)=$&full_level rise=1
let residual_s_mv = 1000 * res_s + 0 * t_full
let residual_r_mv = 1000 * res_r + 0 * t_full
meas tran res_s_low find diff_s_low at=$&t_s
meas tran res_r_low find diff_r_low at=$&t_r
meas tran swing_low_v find v(hold_e) at=$&t_s
meas tran base_low_v find v(hold_f) at=$&t_s
meas tran base_e find v(hold_e) at=$&t_pre
let full_level_low = base_e + 0.3
meas tran t_full_low when v(hold_e)=$&full_level_low rise=1
let residual_s_low_mv = 1000 * res_s_low + 0 * t_full_low
let residual_r_low_mv = 1000 * res_r_low + 0 * t_full_low
let step_low_mv = 1000 * (swing_low_v - base_low_v)
print step_low_mv residual_s_low_mv residual_r_low_mv
let residual_mv = max(max(abs(residual_s_mv), abs(residual_r_mv)), max(abs(residual_s_low_mv), abs(residual_r_low_mv)))
let step_mv = 1000 * step_v
let kick_10us_mv = 1000 * kick_1
let kick_20us_mv = 1000 * kick_2
let kick_30us_mv = 1000 * kick_3
print step_mv kick_10us_mv kick_20us_mv kick_30us_mv residual_s_mv residual_r_mv residual_mv
linearize v(hold_a) v(hold_b) v(hold_c) v(ctia_a) v(ctia_b)
set wr_singlescale
set wr_vecnames
let hold_a = v(hold_a)
let hold_b = v(hold_b)
let hold_c = v(hold_c)
let ctia_a = v(ctia_a)
let ctia_b = v(ctia_b)
wrdata residual.dat hold_a hold_b hold_c ctia_a ctia_b
.endc
.end
