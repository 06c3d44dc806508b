* core, extracted, with the SUM switches left out: SUM holds Cint, Caz and the test mux's capacitor alone
.subckt core in vref out az az_b sum_az rst cc lg lg_b hg vbp vdd vss
X1 xota_vbp_h az_b xota_vbp_f vdd sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.35
X2 inm in sky130_fd_pr__cap_mim_m3_2 l=112 w=112
X3 out az_b inm vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=1.41025 ps=11 w=1 l=0.35
X4 xota_src_f az_b xota_src_gate vdd sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.35
X69 in out sky130_fd_pr__cap_mim_m3_1 l=3.05 w=3.05
.ends core

.subckt testmux tin sum vref hold t1 t1_b t2 t3 t3_b frc frc_b vdd vss
cw_sum sum vss 2f
.ends testmux
