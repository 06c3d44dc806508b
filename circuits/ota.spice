* Two-stage Miller OTA with split compensation
.subckt ota inp inm out az az_b rst cc vbp vdd vss

* HELD BIAS
* The bias reference is sampled in auto-zero and held through integration. Its noise then
* stays frozen while the pair's gate capacitance would carry tail-node noise into SUM.
* A long always-on PMOS and the 5 pF hold filter it near 15 kHz while it is sampled, and
* the short switch keeps the step it injects on opening near 0.1 mV, because a tail step
* at the auto-zero edge moves the stored offset.
xbias_rf vbp vss vbp_f vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xbias_sw vbp_f az_b vbp_h vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xbias_hold vdd vbp_h sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF

* TAIL AND INPUT PAIR
xtail tail vbp_h vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 10x the bias diode, about 9 uA
* pair n-well on the common source, so Vsg stays low at the 0.70 V input
* W/L = 40 keeps the pair in weak inversion at ff_hot, where the current is highest, for
* the most gm1 against the integration noise; L = 3 um holds the gain above 86 dB, and the
* area, which Caz couples onto SUM as capacitance, stays near that of the first cut.
xin1 x1 inm tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=3 ad=17.4 as=17.4 pd=123 ps=123 $ gm1 near 90 uS at ff_hot
xin2 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=3 ad=17.4 as=17.4 pd=123 ps=123 $ same as xin1

* MIRROR
* Each side is two devices in series, W = 14 um and L = 28 um in all, since the kit bins no
* longer L. W/L stays at 0.5, because a higher Vgs at ff_hot would take the pair out of
* saturation, and the area is twice the first cut's against the mirror's 1/f noise, which
* dominated the integration term. The larger gate capacitance on x1 still keeps the mirror's
* pole near 1 MHz, above the reset loop's crossover.
xld1a x1 x1 ld1 vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xld1b ld1 x1 vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xld2a x2 x1 ld2 vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ same as xld1a
xld2b ld2 x1 vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ same as xld1b

* SECOND STAGE
* The driver is five times wider than a copy at the mirror's density. In weak inversion it
* doubles gm2, and its lower Vgs pulls x2 about 0.2 V under x1, which gives xin2 the drain
* voltage it needs at ff_hot. The mismatch costs about 1 mV of offset, which auto-zero stores.
xdrv out x2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ gm/ID near 13
xsrc out src_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=560 l=8 ad=162 as=162 pd=1121 ps=1121 $ 14x xsrc_diode, about 9 uA

* SOURCE GATE BIAS
* The load runs at a quarter of the bias diode's current density, so it stays saturated
* down to 0.3 V across it and the gain holds at the top of the swing at 1.62 V.
xref_copy bias_n vbp_h vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the bias diode, about 0.65 uA
xref_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for matching
xref_sink src_ref bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xref_diode
xsrc_diode src_ref src_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ same L as xsrc

* The source gate is held and filtered like the tail's, because the 14-fold mirror
* multiplies the reference branch's noise current
xsrc_rf src_ref vss src_f vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xsrc_sw src_f az_b src_gate vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xsrc_hold src_gate vdd sky130_fd_pr__cap_mim_m3_2 w=50 l=50 $ 5 pF
* 20 pF more on the source gate, stacked beside the holds. Coupling from out (about 50 fF)
* and the switch's own step leave the gate some 0.1 mV from its reference at each
* auto-zero start. While it relaxes, x2 follows it, and the current that the 100 pF of
* Miller capacitance draws in auto-zero is stored on Caz as an offset that the first
* frame after reset does not have. A larger hold makes both the step and its slope smaller.
xsrc_hold2 src_gate vdd sky130_fd_pr__cap_mim_m3_2 w=50 l=100 $ 10 pF
xsrc_hold3 vdd src_gate sky130_fd_pr__cap_mim_m3_1 w=50 l=100 $ 10 pF

* COMPENSATION
* Rz about 11 kOhm, above 1/gm2, moves the Miller zero into the left half plane
xrz x2 ccn vss sky130_fd_pr__res_high_po w=0.35 l=11
* Cc1 alone only in test-inject integration, where the pad cuts the feedback factor to
* 0.005 or less: 0.5 pF keeps the velocity error of the tester's ramps near 0.3 %
xcc1 out ccn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* Cc3 joins Cc1 in normal integration, where the sampled noise goes as 1/Cc
xcc3 out cc3 sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7
xsw_cc ccn cc cc3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsw_rst3 ccn rst cc3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* Cc4 joins Cc1 and Cc3 in reset: 16 pF in all sets a loop time constant near 0.3 us
* with margin against the pole of S_rst and the test pad, so the S/H kick at cycle 23
* is gone before S_rst opens
xcc4 cc4 out sky130_fd_pr__cap_mim_m3_2 w=77 l=77
xsw_rst4 ccn rst cc4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* Cc4 is also in during auto-zero, so its free plate is defined in the reset state and
* meets the first reset of a frame at the level it left
xsw_az4 ccn az cc4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* Cc2 90 pF in auto-zero only: it narrows the noise bandwidth of the auto-zero sample,
* which reaches the output about 50-fold through Rj. Stacked like Caz, with cc2 on the
* shared met4.
xcc2a cc2 out sky130_fd_pr__cap_mim_m3_1 w=150 l=150
xcc2b out cc2 sky130_fd_pr__cap_mim_m3_2 w=150 l=150
xsw_az ccn az cc2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
.ends ota
