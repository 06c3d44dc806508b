* Input offset storage: Caz in series with the OTA's inverting input
.subckt autozero sum inm out vref az sum_az

* CAZ, 50 PF STACKED MIM
* The OTA's output noise in auto-zero is filtered on Caz, and its sample reaches the
* output about 50-fold through Rj. The met4 between the two plates is SUM, so the upper
* capacitor's top plate (met5) is INM.
xcaz1 sum inm sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xcaz2 inm sum sky130_fd_pr__cap_mim_m3_2 w=112 l=112

* SWITCHES IN THE ISOLATED P-WELL AT VREF
* S_az, S_sum and S_rst are NMOS alone in one p-well whose body is Vref, so their diffusions
* on SUM and INM sit at zero bias. A junction there makes noise (4kT g0) but no net leakage,
* and the PMOS diffusions once drawn only to cancel the NMOS leakage are gone. With no body
* effect the NMOS conducts well at Vref, and neither switch ever closes away from it.

* S_AZ, OUT TO INM
* Minimum width for the least diffusion on INM. L = 0.6 um makes Ron some 15 kOhm, which
* filters the second stage's and Rz's noise at the output before Caz samples it, and keeps
* the pole with Caz above the auto-zero loop's crossover. Longer switches here and in S_sum
* leave more of the last frame on Caz (sample_residual).
xaz_n out az inm vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.4 ps=1.4

* S_SUM, SUM TO VREF
* L = 0.6 um for the same filtering as S_az: its Ron with the 50 pF Caz is still near 1 us
* at ss_cold, well inside the auto-zero window. Its charge injection is removed by the
* reset loop. Its SUM diffusion is shared with S_rst.
xsum_n vref sum_az sum vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6 ad=0.12 as=0.06 pd=1.4 ps=0.7
.ends autozero
