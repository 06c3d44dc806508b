* Two-stage Miller OTA with split compensation
.subckt ota inp inm out az rst vbp vdd vss

* TAIL AND INPUT PAIR
* tail copies 10x the 1 uA bias diode (W = 4, L = 2), about 8 uA over the corners
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=81 ps=81
* L = 4 for gain and 1/f noise; gm/ID near 14 at 4 uA a side, gm1 about 57 uS
* pair n-well on the common source, so Vsg stays low at the 0.70 V input
xin1 x1 inm tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=11.6 as=11.6 pd=83 ps=83
xin2 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=11.6 as=11.6 pd=83 ps=83

* MIRROR
* L = 8 for output resistance; sits near 0.8 V
xld1 x1 x1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.6 ps=8.6
xld2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.6 ps=8.6

* SECOND STAGE
* driver W/L is 2.5x the mirror's, matching the 10 uA source with no systematic offset
xdrv out x2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.6 ps=20.6
* W/L = 24 as the tail's 20 over 2 is 10 uA; L = 4 holds the gain up to VDD - 0.3 V
xsrc out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 ad=13.9 as=13.9 pd=100 ps=100

* COMPENSATION
* Rz about 7 kOhm, above 1/gm2, moves the Miller zero into the left half plane
xrz x2 ccn vss sky130_fd_pr__res_high_po w=0.35 l=11
* Cc1 alone only in integration, where the feedback factor is 0.02 or less:
* 1.5 pF keeps the loop time constant with the 2 pF test pad under 6 us
xcc1 ccn out sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
* Cc2 30 pF in auto-zero and reset, where the feedback factor is near 1,
* and narrows the noise bandwidth of the auto-zero sample
xcc2 cc2 out sky130_fd_pr__cap_mim_m3_1 w=122 l=122
* two switches in parallel: Cc2 is in whenever az or rst is high
xsw_az ccn az cc2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsw_rst ccn rst cc2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
cw_x2 x2 vss 10f
.ends ota
