* Test mux: T-switch from TIN to SUM, and the HOLD force from Vref
.subckt testmux tin sum vref hold t1 t1_b t2 t3 t3_b frc frc_b vdd vss

* S_T1, TIN TO MID
xt1_n tin t1 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xt1_p tin t1_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4

* S_T2, MID TO SUM
* mid sits at Vref in normal mode and within 30 mV of it in test inject, so S_t2 is an NMOS
* alone in an isolated p-well at Vref, like the core's switches on SUM: its SUM diffusion sits
* at zero bias and needs no PMOS diffusion to balance its leakage
xt2_n mid t2 sum vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* S_T3, MID TO VREF
xt3_n vref t3 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xt3_p vref t3_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4

* S_FRC, VREF TO HOLD
xfrc_n vref frc hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xfrc_p vref frc_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.6 pd=1.4 ps=5.5
cw_mid mid vss 2f
.ends testmux
