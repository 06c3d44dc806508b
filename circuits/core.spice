* CTIA core: OTA, auto-zero, reset switch and Cint
.include ota.spice
.include autozero.spice
.include reset.spice

.subckt core in vref out az az_b sum_az rst cc lg lg_b hg vbp vdd vss
xota vref inm out az az_b rst cc vbp vdd vss ota
xaz in inm out vref az sum_az autozero
xrst in out rst vref reset

* CINT
* one plate drawn for 20.5 fF, 17 to 24 fF over the cap corners
xcint in out sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05

* CINT2, LOW GAIN
* 79 fF at tt, so the low range is about 100 fF with Cint. Its top plate is on SUM, which
* gains no switch diffusion, and its free plate is never left floating: it follows the
* integrator output in low gain and sits on Vref in high gain, where it only adds to the
* summing node's capacitance.
xcint2 in cint2_b sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15

* S_g1, free plate to the integrator output, closed in low gain
* A TG, because the plate follows CTIA over the whole swing. Its Ron stays under some 50 kOhm
* at ss_cold, which puts the pole with Cint2 above 40 MHz, far past the loops' crossover.
xlg_n cint2_b lg out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xlg_p cint2_b lg_b out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S_g2, free plate to Vref, closed in high gain
* In the isolated p-well at Vref, where it passes Vref with no body effect. Both switches
* move only at a frame start that changes the range, in auto-zero, so neither injects
* charge into a frame.
xhg_n cint2_b hg vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends core
