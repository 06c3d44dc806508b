* Input offset storage: Caz in series with the OTA's inverting input
.subckt autozero sum inm out vref az az_b sum_az sum_az_b vdd vss

* CAZ, 25 pF stacked MIM
* 25 pF keeps the sampled kT/C near 14 uV rms at 70 C. The met4 between the two
* plates is SUM, so the upper capacitor's top plate (met5) is INM.
xcaz1 sum inm sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xcaz2 inm sum sky130_fd_pr__cap_mim_m3_2 w=79 l=79

* S_AZ, OUT TO INM
* small TG: its kick lands on Caz, about 1 fC or 40 uV; Ron a few kOhm keeps the
* pole with Caz near 2 MHz in the auto-zero loop
* Leakage on INM acts as dark current, so the PMOS diffusion on INM is drawn large
* enough (1.4 um2, 11 um) to cancel the NMOS junction's leakage at 70 C.
xaz_n out az inm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xaz_p out az_b inm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=1.4 pd=2.6 ps=11

* S_SUM, SUM TO VREF
* minimum TG; the PMOS diffusion on SUM (0.6 um2, 5.5 um) leaks about as much
* into SUM at 70 C as the NMOS diffusion takes out
xsum_n vref sum_az sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xsum_p vref sum_az_b sum vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.6 pd=1.4 ps=5.5
.ends autozero
