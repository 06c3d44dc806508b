* Input offset storage: Caz in series with the OTA's inverting input
.subckt autozero sum inm out vref az az_b sum_az sum_az_b vdd vss

* CAZ, 50 PF STACKED MIM
* The OTA's output noise in auto-zero is filtered on Caz, and its sample reaches the
* output about 50-fold through Rj. The met4 between the two plates is SUM, so the upper
* capacitor's top plate (met5) is INM.
xcaz1 sum inm sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xcaz2 inm sum sky130_fd_pr__cap_mim_m3_2 w=112 l=112

* S_AZ, OUT TO INM
* small TG: its kick lands on Caz, about 1 fC or 40 uV; Ron a few kOhm keeps the
* pole with Caz near 2 MHz in the auto-zero loop
* Leakage on INM acts as dark current, so the PMOS diffusion on INM is drawn large
* enough (1.4 um2, 11 um) to cancel the NMOS junction's leakage at 70 C.
xaz_n out az inm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xaz_p out az_b inm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=1.4 pd=2.6 ps=11

* S_SUM, SUM TO VREF
* W = 1 um settles the 50 pF Caz within the auto-zero window at ss_cold, where a minimum
* TG near 0.7 V leaves a time constant of about 6 us. A stronger switch would let more
* of the OTA's output noise across Caz. Its charge injection is removed by the reset
* loop. The PMOS diffusion on SUM (1.43 um2, 13.1 um) leaks about as much into SUM at
* 70 C as the NMOS diffusion takes out.
xsum_n vref sum_az sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsum_p vref sum_az_b sum vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=1.43 pd=2.58 ps=13.1
.ends autozero
