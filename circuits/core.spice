* CTIA core: OTA, auto-zero, reset switch and Cint
.include ota.spice
.include autozero.spice
.include reset.spice

.subckt core in vref out az az_b sum_az rst cc vbp vdd vss
xota vref inm out az az_b rst cc vbp vdd vss ota
xaz in inm out vref az sum_az autozero
xrst in out rst vref reset

* CINT
* one plate drawn for 20.5 fF, 17 to 24 fF over the cap corners
xcint in out sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
.ends core
