Elkray loop stability: small steps in the test-inject and normal loops, in both ranges
.include $ROOT/circuits/channel.spice

* BENCH SOURCES
* a test-inject frame starts at 60.5 us and a normal frame at 140.5 us
vdd_s vdd 0 {vdd}
.include $ROOT/benches/clock.inc
vrst rst_s 0 pwl(0 0 60.2u 0 60.205u {vdd})
rrst rst_s rst_n 1k
vmode1 mode1_s 0 0
rmode1 mode1_s mode1 1k
vmode0 mode0_s 0 pwl(0 {vdd} 110u {vdd} 110.005u 0)
rmode0 mode0_s mode0 1k
vgain gain_s 0 0
rgain gain_s gain 1k

* STEP TIMES
* cycles 8.3, 24.5 and 40.3 of the inject frame, and 8.3, 24.5, 28.3 and 58.3 of the normal one
.param t_az_inject=68.8u t_rst_inject=85.0u t_int_inject=100.8u
.param t_az=148.8u t_rst=165.0u t_track=168.8u t_int=198.8u

* SHARED SEQUENCER
* The digital bench clock drives the sequencer and the channels' clock buffers idle,
* because the buffer's edges would set most of the time points
xseq dclk rst_n mode1 mode0 gain sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sequence

* VREF CHANNEL
* Vref steps 2 mV up in each auto-zero and back down in reset, once C_H is on
vref_step vref_step_s 0 pwl(0 0.7 {t_az_inject} 0.7 {t_az_inject+20n} 0.702 {t_rst_inject} 0.702 {t_rst_inject+20n} 0.7
+ {t_az} 0.7 {t_az+20n} 0.702 {t_rst} 0.702 {t_rst+20n} 0.7)
rref_step vref_step_s vref_step 50
vtin_step tin_step_s 0 0.7
rtin_step tin_step_s tin_step 150meg
ctin_step tin_step 0 2p
xv vdd 0 vref_step in_step tin_step out_step 0 clk_step sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync channel_path
cj_step in_step vref_step 1p
rj_step in_step vref_step 1g
cl_step out_step 0 5p
csync sync 0 5p

* CHARGE CHANNEL
* 0.2 fC leaves IN in the inject integration and twice in the normal one, while S_sh
* tracks and after it opens. These steps need a channel of their own because the Vref
* channel samples its offset at 0.702 V and integrates at 0.70 V, and at ff_hot the
* common-mode part of that offset sets its dark ramp apart through the inject pad.
vref_kick vref_kick_s 0 0.7
rref_kick vref_kick_s vref_kick 50
vtin_kick tin_kick_s 0 0.7
rtin_kick tin_kick_s tin_kick 150meg
ctin_kick tin_kick 0 2p
xk vdd 0 vref_kick in_kick tin_kick out_kick 0 clk_kick sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync_kick channel_path
cj_kick in_kick vref_kick 1p
rj_kick in_kick vref_kick 1g
ikick in_kick vref_kick pwl(0 0 {t_int_inject} 0 {t_int_inject+20n} 2n {t_int_inject+100n} 2n {t_int_inject+120n} 0
+ {t_track} 0 {t_track+20n} 2n {t_track+100n} 2n {t_track+120n} 0 {t_int} 0 {t_int+20n} 2n {t_int+100n} 2n {t_int+120n} 0)
cl_kick out_kick 0 5p

* QUIET CHANNEL
* same phases with no step, so its integrator output taken from another channel's leaves
* the step response alone, free of the switch edges, the S/H kick and the dark ramp
vref_quiet vref_quiet_s 0 0.7
rref_quiet vref_quiet_s vref_quiet 50
vtin_quiet tin_quiet_s 0 0.7
rtin_quiet tin_quiet_s tin_quiet 150meg
ctin_quiet tin_quiet 0 2p
xq vdd 0 vref_quiet in_quiet tin_quiet out_quiet 0 clk_quiet sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync_quiet channel_path
cj_quiet in_quiet vref_quiet 1p
rj_quiet in_quiet vref_quiet 1g
cl_quiet out_quiet 0 5p
* LOW GAIN
* The same three channels on a sequencer of their own with GAIN high
vgain_low gain_low 0 {vdd}
xseq_low dclk rst_n mode1 mode0 gain_low sync_l az_l sum_l rst_l sh_l t1_l t2_l t3_l frc_l lg_l hg_l stby_l sequence

* VREF CHANNEL, LOW GAIN
vref_step_low vref_step_low_s 0 pwl(0 0.7 {t_az_inject} 0.7 {t_az_inject+20n} 0.702 {t_rst_inject} 0.702 {t_rst_inject+20n} 0.7
+ {t_az} 0.7 {t_az+20n} 0.702 {t_rst} 0.702 {t_rst+20n} 0.7)
rref_step_low vref_step_low_s vref_step_low 50
vtin_step_low tin_step_low_s 0 0.7
rtin_step_low tin_step_low_s tin_step_low 150meg
ctin_step_low tin_step_low 0 2p
xv_low vdd 0 vref_step_low in_step_low tin_step_low out_step_low 0 clk_step_low sync_l az_l sum_l rst_l sh_l t1_l t2_l t3_l frc_l lg_l hg_l stby_l sync_low channel_path
cj_step_low in_step_low vref_step_low 1p
rj_step_low in_step_low vref_step_low 1g
cl_step_low out_step_low 0 5p

* CHARGE CHANNEL, LOW GAIN
* 1 fC, five times the high-gain step for the five times larger Cint
vref_kick_low vref_kick_low_s 0 0.7
rref_kick_low vref_kick_low_s vref_kick_low 50
vtin_kick_low tin_kick_low_s 0 0.7
rtin_kick_low tin_kick_low_s tin_kick_low 150meg
ctin_kick_low tin_kick_low 0 2p
xk_low vdd 0 vref_kick_low in_kick_low tin_kick_low out_kick_low 0 clk_kick_low sync_l az_l sum_l rst_l sh_l t1_l t2_l t3_l frc_l lg_l hg_l stby_l sync_kick_low channel_path
cj_kick_low in_kick_low vref_kick_low 1p
rj_kick_low in_kick_low vref_kick_low 1g
ikick_low in_kick_low vref_kick_low pwl(0 0 {t_int_inject} 0 {t_int_inject+20n} 10n {t_int_inject+100n} 10n {t_int_inject+120n} 0
+ {t_track} 0 {t_track+20n} 10n {t_track+100n} 10n {t_track+120n} 0 {t_int} 0 {t_int+20n} 10n {t_int+100n} 10n {t_int+120n} 0)
cl_kick_low out_kick_low 0 5p

* QUIET CHANNEL, LOW GAIN
vref_quiet_low vref_quiet_low_s 0 0.7
rref_quiet_low vref_quiet_low_s vref_quiet_low 50
vtin_quiet_low tin_quiet_low_s 0 0.7
rtin_quiet_low tin_quiet_low_s tin_quiet_low 150meg
ctin_quiet_low tin_quiet_low 0 2p
xq_low vdd 0 vref_quiet_low in_quiet_low tin_quiet_low out_quiet_low 0 clk_quiet_low sync_l az_l sum_l rst_l sh_l t1_l t2_l t3_l frc_l lg_l hg_l stby_l sync_quiet_low channel_path
cj_quiet_low in_quiet_low vref_quiet_low 1p
rj_quiet_low in_quiet_low vref_quiet_low 1g
cl_quiet_low out_quiet_low 0 5p
.csparam vsup={vdd}
.csparam t_az_inject={t_az_inject} t_rst_inject={t_rst_inject} t_int_inject={t_int_inject}
.csparam t_az={t_az} t_rst={t_rst} t_track={t_track} t_int={t_int}

* KLU: with several channels and the extracted core, the default sparse solver took about
* twice as long for the same figures
.option klu

.control
save v(sync) v(xv.ctia) v(xk.ctia) v(xq.ctia) v(xv_low.ctia) v(xk_low.ctia) v(xq_low.ctia)
tran 20n 228u 0 50n
let vhalf = vsup / 2
meas tran t0 when v(sync)=$&vhalf rise=1
meas tran t1 when v(sync)=$&vhalf rise=2
let vref_rise = v(xv.ctia) - v(xq.ctia)
let vref_fall = -1 * vref_rise
let charge_rise = v(xk.ctia) - v(xq.ctia)
let vref_rise_low = v(xv_low.ctia) - v(xq_low.ctia)
let vref_fall_low = -1 * vref_rise_low
let charge_rise_low = v(xk_low.ctia) - v(xq_low.ctia)

* Each window runs from the step until the next switch edge, and the peak is never taken
* below the end. A Vref step must pass and end beyond 1.6 mV of its 2 mV, above the part
* that Caz carries straight to the output. A charge step must pass and end beyond 4 mV,
* half of 0.2 fC on the 24 fF Cint of cap high, and in low gain under half of 1 fC on the
* 112 fF of Cint and Cint2 at cap high.

* AUTO-ZERO, TEST INJECT
let ta = t_az_inject - 0.1u
let tb = t_az_inject
let tc = t0 + 19.5u
meas tran az_inject_start find vref_rise at=$&ta
meas tran az_inject_top max vref_rise from=$&tb to=$&tc
meas tran az_inject_end find vref_rise at=$&tc
let level = az_inject_start + 1.6m
meas tran az_inject_t80 when vref_rise=$&level rise=1 from=$&tb to=$&tc
let az_inject_t80_us = 1e6 * (az_inject_t80 - tb)
let az_inject_step_mv = 1e3 * (az_inject_end - az_inject_start)
let az_inject_short = az_inject_end lt level
let az_inject_pct = 100 * (max(az_inject_top, az_inject_end) - az_inject_end) / (az_inject_end - az_inject_start)

* RESET, TEST INJECT, STEP DOWN
let ta = t_rst_inject - 0.1u
let tb = t_rst_inject
let tc = t0 + 26.9u
meas tran rst_inject_start find vref_fall at=$&ta
meas tran rst_inject_top max vref_fall from=$&tb to=$&tc
meas tran rst_inject_end find vref_fall at=$&tc
let level = rst_inject_start + 1.6m
meas tran rst_inject_t80 when vref_fall=$&level rise=1 from=$&tb to=$&tc
let rst_inject_t80_us = 1e6 * (rst_inject_t80 - tb)
let rst_inject_step_mv = 1e3 * (rst_inject_end - rst_inject_start)
let rst_inject_short = rst_inject_end lt level
let rst_inject_pct = 100 * (max(rst_inject_top, rst_inject_end) - rst_inject_end) / (rst_inject_end - rst_inject_start)

* INTEGRATION, TEST INJECT, CC1 ALONE
let ta = t_int_inject - 0.1u
let tb = t_int_inject
let tc = t0 + 76.5u
meas tran int_inject_start find charge_rise at=$&ta
meas tran int_inject_top max charge_rise from=$&tb to=$&tc
meas tran int_inject_end find charge_rise at=$&tc
let level = int_inject_start + 4m
meas tran int_inject_t50 when charge_rise=$&level rise=1 from=$&tb to=$&tc
let int_inject_t50_us = 1e6 * (int_inject_t50 - tb)
let int_inject_step_mv = 1e3 * (int_inject_end - int_inject_start)
let int_inject_short = int_inject_end lt level
let int_inject_pct = 100 * (max(int_inject_top, int_inject_end) - int_inject_end) / (int_inject_end - int_inject_start)

* AUTO-ZERO, NORMAL
let ta = t_az - 0.1u
let tb = t_az
let tc = t1 + 19.5u
meas tran az_start find vref_rise at=$&ta
meas tran az_top max vref_rise from=$&tb to=$&tc
meas tran az_end find vref_rise at=$&tc
let level = az_start + 1.6m
meas tran az_t80 when vref_rise=$&level rise=1 from=$&tb to=$&tc
let az_t80_us = 1e6 * (az_t80 - tb)
let az_step_mv = 1e3 * (az_end - az_start)
let az_short = az_end lt level
let az_pct = 100 * (max(az_top, az_end) - az_end) / (az_end - az_start)

* RESET, NORMAL, STEP DOWN
let ta = t_rst - 0.1u
let tb = t_rst
let tc = t1 + 26.9u
meas tran rst_start find vref_fall at=$&ta
meas tran rst_top max vref_fall from=$&tb to=$&tc
meas tran rst_end find vref_fall at=$&tc
let level = rst_start + 1.6m
meas tran rst_t80 when vref_fall=$&level rise=1 from=$&tb to=$&tc
let rst_t80_us = 1e6 * (rst_t80 - tb)
let rst_step_mv = 1e3 * (rst_end - rst_start)
let rst_short = rst_end lt level
let rst_pct = 100 * (max(rst_top, rst_end) - rst_end) / (rst_end - rst_start)

* INTEGRATION WHILE S_SH TRACKS, NORMAL
let ta = t_track - 0.1u
let tb = t_track
let tc = t1 + 41.8u
meas tran track_start find charge_rise at=$&ta
meas tran track_top max charge_rise from=$&tb to=$&tc
meas tran track_end find charge_rise at=$&tc
let level = track_start + 4m
meas tran track_t50 when charge_rise=$&level rise=1 from=$&tb to=$&tc
let track_t50_us = 1e6 * (track_t50 - tb)
let track_step_mv = 1e3 * (track_end - track_start)
let track_short = track_end lt level
let track_pct = 100 * (max(track_top, track_end) - track_end) / (track_end - track_start)

* INTEGRATION, NORMAL
let ta = t_int - 0.1u
let tb = t_int
let tc = t1 + 86.5u
meas tran int_start find charge_rise at=$&ta
meas tran int_top max charge_rise from=$&tb to=$&tc
meas tran int_end find charge_rise at=$&tc
let level = int_start + 4m
meas tran int_t50 when charge_rise=$&level rise=1 from=$&tb to=$&tc
let int_t50_us = 1e6 * (int_t50 - tb)
let int_step_mv = 1e3 * (int_end - int_start)
let int_short = int_end lt level
let int_pct = 100 * (max(int_top, int_end) - int_end) / (int_end - int_start)

* AUTO-ZERO, TEST INJECT, LOW GAIN
let ta = t_az_inject - 0.1u
let tb = t_az_inject
let tc = t0 + 19.5u
meas tran low_az_inject_start find vref_rise_low at=$&ta
meas tran low_az_inject_top max vref_rise_low from=$&tb to=$&tc
meas tran low_az_inject_end find vref_rise_low at=$&tc
let level = low_az_inject_start + 1.6m
meas tran low_az_inject_t80 when vref_rise_low=$&level rise=1 from=$&tb to=$&tc
let low_az_inject_t80_us = 1e6 * (low_az_inject_t80 - tb)
let low_az_inject_step_mv = 1e3 * (low_az_inject_end - low_az_inject_start)
let low_az_inject_short = low_az_inject_end lt level
let low_az_inject_pct = 100 * (max(low_az_inject_top, low_az_inject_end) - low_az_inject_end) / (low_az_inject_end - low_az_inject_start)

* RESET, TEST INJECT, STEP DOWN, LOW GAIN
let ta = t_rst_inject - 0.1u
let tb = t_rst_inject
let tc = t0 + 26.9u
meas tran low_rst_inject_start find vref_fall_low at=$&ta
meas tran low_rst_inject_top max vref_fall_low from=$&tb to=$&tc
meas tran low_rst_inject_end find vref_fall_low at=$&tc
let level = low_rst_inject_start + 1.6m
meas tran low_rst_inject_t80 when vref_fall_low=$&level rise=1 from=$&tb to=$&tc
let low_rst_inject_t80_us = 1e6 * (low_rst_inject_t80 - tb)
let low_rst_inject_step_mv = 1e3 * (low_rst_inject_end - low_rst_inject_start)
let low_rst_inject_short = low_rst_inject_end lt level
let low_rst_inject_pct = 100 * (max(low_rst_inject_top, low_rst_inject_end) - low_rst_inject_end) / (low_rst_inject_end - low_rst_inject_start)

* INTEGRATION, TEST INJECT, CC1 ALONE
let ta = t_int_inject - 0.1u
let tb = t_int_inject
let tc = t0 + 76.5u
meas tran low_int_inject_start find charge_rise_low at=$&ta
meas tran low_int_inject_top max charge_rise_low from=$&tb to=$&tc
meas tran low_int_inject_end find charge_rise_low at=$&tc
let level = low_int_inject_start + 4m
meas tran low_int_inject_t50 when charge_rise_low=$&level rise=1 from=$&tb to=$&tc
let low_int_inject_t50_us = 1e6 * (low_int_inject_t50 - tb)
let low_int_inject_step_mv = 1e3 * (low_int_inject_end - low_int_inject_start)
let low_int_inject_short = low_int_inject_end lt level
let low_int_inject_pct = 100 * (max(low_int_inject_top, low_int_inject_end) - low_int_inject_end) / (low_int_inject_end - low_int_inject_start)

* AUTO-ZERO, NORMAL, LOW GAIN
let ta = t_az - 0.1u
let tb = t_az
let tc = t1 + 19.5u
meas tran low_az_start find vref_rise_low at=$&ta
meas tran low_az_top max vref_rise_low from=$&tb to=$&tc
meas tran low_az_end find vref_rise_low at=$&tc
let level = low_az_start + 1.6m
meas tran low_az_t80 when vref_rise_low=$&level rise=1 from=$&tb to=$&tc
let low_az_t80_us = 1e6 * (low_az_t80 - tb)
let low_az_step_mv = 1e3 * (low_az_end - low_az_start)
let low_az_short = low_az_end lt level
let low_az_pct = 100 * (max(low_az_top, low_az_end) - low_az_end) / (low_az_end - low_az_start)

* RESET, NORMAL, STEP DOWN, LOW GAIN
let ta = t_rst - 0.1u
let tb = t_rst
let tc = t1 + 26.9u
meas tran low_rst_start find vref_fall_low at=$&ta
meas tran low_rst_top max vref_fall_low from=$&tb to=$&tc
meas tran low_rst_end find vref_fall_low at=$&tc
let level = low_rst_start + 1.6m
meas tran low_rst_t80 when vref_fall_low=$&level rise=1 from=$&tb to=$&tc
let low_rst_t80_us = 1e6 * (low_rst_t80 - tb)
let low_rst_step_mv = 1e3 * (low_rst_end - low_rst_start)
let low_rst_short = low_rst_end lt level
let low_rst_pct = 100 * (max(low_rst_top, low_rst_end) - low_rst_end) / (low_rst_end - low_rst_start)

* INTEGRATION WHILE S_SH TRACKS, NORMAL, LOW GAIN
let ta = t_track - 0.1u
let tb = t_track
let tc = t1 + 41.8u
meas tran low_track_start find charge_rise_low at=$&ta
meas tran low_track_top max charge_rise_low from=$&tb to=$&tc
meas tran low_track_end find charge_rise_low at=$&tc
let level = low_track_start + 4m
meas tran low_track_t50 when charge_rise_low=$&level rise=1 from=$&tb to=$&tc
let low_track_t50_us = 1e6 * (low_track_t50 - tb)
let low_track_step_mv = 1e3 * (low_track_end - low_track_start)
let low_track_short = low_track_end lt level
let low_track_pct = 100 * (max(low_track_top, low_track_end) - low_track_end) / (low_track_end - low_track_start)

* INTEGRATION, NORMAL, LOW GAIN
let ta = t_int - 0.1u
let tb = t_int
let tc = t1 + 86.5u
meas tran low_int_start find charge_rise_low at=$&ta
meas tran low_int_top max charge_rise_low from=$&tb to=$&tc
meas tran low_int_end find charge_rise_low at=$&tc
let level = low_int_start + 4m
meas tran low_int_t50 when charge_rise_low=$&level rise=1 from=$&tb to=$&tc
let low_int_t50_us = 1e6 * (low_int_t50 - tb)
let low_int_step_mv = 1e3 * (low_int_end - low_int_start)
let low_int_short = low_int_end lt level
let low_int_pct = 100 * (max(low_int_top, low_int_end) - low_int_end) / (low_int_end - low_int_start)

* WORST LOOP
* The figure is left unprinted, which fails the row, when a loop ends short of its level,
* whether it responds too little or the wrong way.
print az_inject_pct rst_inject_pct int_inject_pct az_pct rst_pct track_pct int_pct
print az_inject_t80_us rst_inject_t80_us int_inject_t50_us az_t80_us rst_t80_us track_t50_us int_t50_us
print az_inject_step_mv rst_inject_step_mv int_inject_step_mv az_step_mv rst_step_mv track_step_mv int_step_mv
print low_az_inject_pct low_rst_inject_pct low_int_inject_pct low_az_pct low_rst_pct low_track_pct low_int_pct
print low_az_inject_t80_us low_rst_inject_t80_us low_int_inject_t50_us low_az_t80_us low_rst_t80_us low_track_t50_us low_int_t50_us
print low_az_inject_step_mv low_rst_inject_step_mv low_int_inject_step_mv low_az_step_mv low_rst_step_mv low_track_step_mv low_int_step_mv
let short = az_inject_short + rst_inject_short + int_inject_short + az_short + rst_short + track_short + int_short
let short = short + low_az_inject_short + low_rst_inject_short + low_int_inject_short + low_az_short + low_rst_short + low_track_short + low_int_short
let high_pct = max(max(az_inject_pct, max(rst_inject_pct, int_inject_pct)), max(az_pct, max(rst_pct, max(track_pct, int_pct))))
let low_pct = max(max(low_az_inject_pct, max(low_rst_inject_pct, low_int_inject_pct)), max(low_az_pct, max(low_rst_pct, max(low_track_pct, low_int_pct))))
let overshoot_pct = max(high_pct, low_pct)
if short eq 0
  print overshoot_pct high_pct low_pct
else
  echo "stability: $&short loops end short of their level, so no figure"
end

linearize vref_rise charge_rise
set wr_singlescale
set wr_vecnames
wrdata stability.dat vref_rise charge_rise
.endc
.end
