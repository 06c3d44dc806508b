* core of an earlier cut, extracted by Magic, with the PMOS halves of the switches on SUM and INM
.subckt core in vref out az az_b sum_az rst cc lg lg_b hg vbp vdd vss
X0 xota_tail xota_vbp_h vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=2
X1 xota_vbp_h az_b xota_vbp_f vdd sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.35
X2 inm in sky130_fd_pr__cap_mim_m3_2 l=112 w=112
X3 out az_b inm vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=1.41025 ps=11 w=1 l=0.35
X4 xota_src_f az_b xota_src_gate vdd sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.35
X19 vref sum_az in vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X34 xota_tail inm xota_x1 xota_tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=4
X46 vref sum_az_b in vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=1.44025 ps=13.1 w=1 l=0.35
X47 out az inm vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X56 out rst_b in vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=1.44025 ps=13.1 w=1 l=0.35
X69 in out sky130_fd_pr__cap_mim_m3_1 l=3.05 w=3.05
X72 out rst in vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw58 in inm 1.09713e-12
Cw66 in vss 1.88256e-14
.ends core

.subckt testmux tin sum vref hold t1 t1_b t2 t3 t3_b frc frc_b vdd vss
xt2_n mid t2 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xt2_p mid t2_b sum vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.6 pd=1.4 ps=5.5
.ends testmux
