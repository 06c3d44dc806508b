* Transmission-gate reset across Cint
.subckt reset sum out rst rst_b vdd vss
* Cc2 is in during reset, so a few kOhm is enough; minimum size keeps the SUM diffusion small
* PMOS diffusion on SUM drawn 0.6 um2, 5.5 um to cancel the NMOS junction leakage at 70 C
xrst_n out rst sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xrst_p out rst_b sum vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.6 pd=1.4 ps=5.5
.ends reset
