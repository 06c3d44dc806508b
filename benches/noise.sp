Elkray output noise: .noise of the auto-zero, integration and hold states, dark, in either gain range

* HELD CHANNEL PATH
* One state of the frame per instance, its switch gates at bench DC levels
.subckt held_path vdd vref in ctia hold out az az_b sum sum_b sh sh_b lg lg_b hg
xbias vbn vbp vdd 0 vdd 0 bias
xcore in vref ctia az az_b sum 0 vdd lg lg_b hg vbp vdd 0 core
xcds ctia hold sh sh_b vdd 0 cds
xfol hold out vbn vdd 0 follower
xtest vref in vref hold 0 vdd 0 vdd 0 0 vdd vdd 0 testmux $ normal mode, S_t3 closed

* channel wiring estimates
cw_vbp vbp 0 50f
cw_vbn vbn 0 30f
cw_in in 0 10f
cw_ctia ctia 0 10f

* DC HOLD
* The integrator has no DC feedback and HOLD floats once S_sh opens. These inductors
* stand for S_az, S_sum, S_sh and the OTA's two bias hold switches closed at DC: they set the operating point only and
* are open from a millihertz up. None goes across S_rst, because with the other two it
* would tie the OTA output to Vref and push the second stage off balance by the offset.
laz ctia xcore.inm 1e20
lsum in vref 1e20
lsh ctia hold 1e20
lbias xcore.xota.vbp_f xcore.xota.vbp_h 1e20
lsrc xcore.xota.src_f xcore.xota.src_gate 1e20
.ends held_path

* BENCH SOURCES
vdd_s vdd 0 {vdd} ac 0
vref_s vref_s 0 0.7

* GAIN RANGE
* High gain: S_g2 holds Cint2's free plate on Vref, so Cint2 adds to SUM. The model bench
* runs the deck again in low gain, with lines at the start of the control section that
* alter these sources (lg to VDD, lg_b and hg to 0), so S_g1 ties the plate to the output.
vlg lg 0 0
vlg_b lg_b 0 {vdd}
vhg hg 0 {vdd}
.csparam vsup={vdd}

* AUTO-ZERO SAMPLE
* S_az and S_sum closed, reset open, Cc2 and Cc3 in
rref_sample vref_s vref_sample 50
xsample vdd vref_sample in_sample ctia_sample hold_sample out_sample vdd 0 vdd 0 0 vdd lg lg_b hg held_path
cj_sample in_sample vref_sample 1p
rj_sample in_sample vref_sample 1g noisy=0
cl_sample out_sample 0 5p

* INTEGRATION
* S_sh tracks. Rj is left out because its path is the auto-zero term.
rref_track vref_s vref_track 50
xtrack vdd vref_track in_track ctia_track hold_track out_track 0 vdd 0 vdd vdd 0 lg lg_b hg held_path
cj_track in_track vref_track 1p
cl_track out_track 0 5p
isum 0 in_track dc 0 ac 1p $ Cint probe

* HOLD
rref_held vref_s vref_held 50
xheld vdd vref_held in_held ctia_held hold_held out_held 0 vdd 0 vdd 0 vdd lg lg_b hg held_path
cj_held in_held vref_held 1p
rj_held in_held vref_held 1g noisy=0
cl_held out_held 0 5p
ihold 0 hold_held dc 0 ac 1p $ follower gain probe


* More Newton iterations for the operating point and its source stepping: at ss_cold the
* low-gain hold state found none within ngspice's defaults with a slip in the S/H switch.
* Finer gmin and source steps as well led instead to a saturated integrator at ss_cold and
* ss_hot, so they are left at their defaults.
.option itl1=1000 itl6=1000

.control
set wr_singlescale
set wr_vecnames

* CINT AND FOLLOWER GAIN
* 10 Hz: the inductors are open and the loop gain is near its DC value
ac lin 1 10 10
let cint = 1p / (2 * pi * 10 * mag(v(ctia_track)))
let follower_gain = real(v(out_held) / v(hold_held))
echo "cint $&cint" > noise_ac.txt
echo "follower_gain $&follower_gain" >> noise_ac.txt

* NOISE SPECTRA
* The supply is the noise runs' input source only because .noise needs one,
* and the figures use the output spectra alone
alter vdd_s acmag = 1
noise v(xsample.xcore.inm, in_sample) vdd_s dec 20 1 1g 1
setplot noise1
wrdata noise_sample.dat all
noise v(hold_track) vdd_s dec 20 1 1g 1
setplot noise3
wrdata noise_track.dat all
noise v(out_held) vdd_s dec 20 1 1g 1
setplot noise5
wrdata noise_held.dat all
.endc
.end
