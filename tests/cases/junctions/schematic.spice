* Core and test mux as schematics of an earlier cut, with the PMOS halves of the switches on SUM and INM
.subckt ota inp inm out az az_b rst cc vbp vdd vss
xbias_rf vbp vss vbp_f vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xbias_sw vbp_f az_b vbp_h vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xtail tail vbp_h vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xin1 x1 inm tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=11.6 as=11.6 pd=83 ps=83
xin2 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=11.6 as=11.6 pd=83 ps=83
xsrc_sw src_f az_b src_gate vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xdrv out x2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
.ends ota

.subckt autozero sum inm out vref az az_b sum_az sum_az_b vdd vss
xcaz1 sum inm sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xaz_n out az inm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xaz_p out az_b inm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=1.4 pd=2.6 ps=11
xsum_n vref sum_az sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsum_p vref sum_az_b sum vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=1.43 pd=2.58 ps=13.1
.ends autozero

.subckt reset sum out rst rst_b vdd vss
xrst_n out rst sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_p out rst_b sum vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=1.43 pd=2.58 ps=13.1
.ends reset

.subckt core in vref out az az_b sum_az rst cc lg lg_b hg vbp vdd vss
xota vref inm out az az_b rst cc vbp vdd vss ota
xaz in inm out vref az az_b sum_az sum_az_b vdd vss autozero
xrst in out rst rst_b vdd vss reset
xcint in out sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
.ends core

.subckt testmux tin sum vref hold t1 t1_b t2 t3 t3_b frc frc_b vdd vss
xt1_n tin t1 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xt2_n mid t2 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xt2_p mid t2_b sum vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.6 pd=1.4 ps=5.5 $ 0.6 um2 on SUM
xfrc_n vref frc hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
cw_mid mid vss 2f
.ends testmux
