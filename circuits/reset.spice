* Transmission-gate reset across Cint
.subckt reset sum out rst rst_b vdd vss
* W = 1 um: with the test pad on SUM, the switch's resistance and C_SUM make a pole in
* the reset loop, and a minimum switch left 10 % overshoot at ss_hot
* PMOS diffusion on SUM drawn 1.43 um2, 13.1 um to cancel the NMOS junction leakage at 70 C
xrst_n out rst sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_p out rst_b sum vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=1.43 pd=2.58 ps=13.1
.ends reset
