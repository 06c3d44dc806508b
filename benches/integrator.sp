Elkray integrator: the core with and without the detector, dark and at 5 pA
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/cds.spice

* BENCH SOURCES
* The frame starts at t0, on the edge where the sequencer leaves its reset state
* (the auto-zero state), and each cycle lasts 1 us.
.param iph=5p t0=60.5u edge=2n
vdd_s vdd 0 {vdd}
vref_src vref_s 0 0.7
rref vref_s vref 50

* SWITCH GATES, normal frame
* S_az closed to cycle 19, S_sum to 20, S_rst 22 to 26, S_sh 23 to 41 and 1002 to 1041
vaz az_s 0 pwl(0 {vdd} {t0+20u} {vdd} {t0+20u+edge} 0)
vazb azb_s 0 pwl(0 0 {t0+20u} 0 {t0+20u+edge} {vdd})
vsum sum_s 0 pwl(0 {vdd} {t0+21u} {vdd} {t0+21u+edge} 0)
vrst rst_s 0 pwl(0 0 {t0+22u} 0 {t0+22u+edge} {vdd} {t0+27u} {vdd} {t0+27u+edge} 0)
vsh sh_s 0 pwl(0 0 {t0+23u} 0 {t0+23u+edge} {vdd} {t0+42u} {vdd} {t0+42u+edge} 0
+ {t0+1002u} 0 {t0+1002u+edge} {vdd} {t0+1042u} {vdd} {t0+1042u+edge} 0)
vshb shb_s 0 pwl(0 {vdd} {t0+23u} {vdd} {t0+23u+edge} 0 {t0+42u} 0 {t0+42u+edge} {vdd}
+ {t0+1002u} {vdd} {t0+1002u+edge} 0 {t0+1042u} 0 {t0+1042u+edge} {vdd})
vcc cc_s 0 {vdd}
raz az_s az 1k
razb azb_s az_b 1k
rsum sum_s sum_az 1k
rrst rst_s rst 1k
rsh sh_s sh 1k
rshb shb_s sh_b 1k
rcc cc_s cc 1k

* DETECTOR CORE, DARK
xbias_d0 vbn_d0 vbp_d0 vdd 0 vdd 0 bias
xcore_d0 in_d0 vref out_d0 az az_b sum_az rst cc 0 vdd vdd vbp_d0 vdd 0 core
xcds_d0 out_d0 hold_d0 sh sh_b vdd 0 cds
cj_d0 in_d0 vref 1p
rj_d0 in_d0 vref 1g

* DETECTOR CORE, 5 PA
* the photocurrent leaves IN, so the integrator output rises
xbias_d5 vbn_d5 vbp_d5 vdd 0 vdd 0 bias
xcore_d5 in_d5 vref out_d5 az az_b sum_az rst cc 0 vdd vdd vbp_d5 vdd 0 core
xcds_d5 out_d5 hold_d5 sh sh_b vdd 0 cds
cj_d5 in_d5 vref 1p
rj_d5 in_d5 vref 1g
iph_d5 in_d5 vref pwl(0 0 1u {iph})

* IDEAL SOURCE CORES
xbias_i0 vbn_i0 vbp_i0 vdd 0 vdd 0 bias
xcore_i0 in_i0 vref out_i0 az az_b sum_az rst cc 0 vdd vdd vbp_i0 vdd 0 core
xcds_i0 out_i0 hold_i0 sh sh_b vdd 0 cds
xbias_i5 vbn_i5 vbp_i5 vdd 0 vdd 0 bias
xcore_i5 in_i5 vref out_i5 az az_b sum_az rst cc 0 vdd vdd vbp_i5 vdd 0 core
xcds_i5 out_i5 hold_i5 sh sh_b vdd 0 cds
iph_i5 in_i5 vref pwl(0 0 1u {iph})

.csparam start={t0}

.control
save v(hold_d0) v(hold_d5) v(hold_i0) v(hold_i5) v(out_d5) v(in_d5) v(vref)
tran 100n 1.104m 0 1u

* samples held just after each S_sh opening edge, cycles 42 and 1042
let tr = start + 42.2u
let ts = start + 1042.2u
meas tran vr_d0 find v(hold_d0) at=$&tr
meas tran vs_d0 find v(hold_d0) at=$&ts
meas tran vr_d5 find v(hold_d5) at=$&tr
meas tran vs_d5 find v(hold_d5) at=$&ts
meas tran vr_i0 find v(hold_i0) at=$&tr
meas tran vs_i0 find v(hold_i0) at=$&ts
meas tran vr_i5 find v(hold_i5) at=$&tr
meas tran vs_i5 find v(hold_i5) at=$&ts
let s_d0 = vs_d0 - vr_d0
let s_d5 = vs_d5 - vr_d5
let s_i0 = vs_i0 - vr_i0
let s_i5 = vs_i5 - vr_i5
let efficiency_pct = 100 * (s_d5 - s_d0) / (s_i5 - s_i0)
let swing_mv = 1000 * s_d5
let dark_mv = 1000 * s_d0
print efficiency_pct swing_mv dark_mv
linearize v(hold_d5) v(out_d5) v(in_d5)
set wr_singlescale
set wr_vecnames
wrdata integrator.dat v(hold_d5) v(out_d5) v(in_d5)
.endc
.end
