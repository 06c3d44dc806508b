* CDS sample-and-hold
.subckt cds ctia hold sh sh_b vdd vss
* minimum TG: each half injects under 0.3 fC into C_H
xsh_n ctia sh hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* PMOS diffusion on HOLD drawn to cancel the NMOS junction leakage, against droop at 70 C
xsh_p ctia sh_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.6 pd=1.4 ps=5.5

* C_H, 1 pF: two samples add 0.1 mV of kT/C
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cw_hold hold vss 5f
.ends cds
