Elkray model: operating point of the devices on SUM and INM in normal integration

* CORE IN NORMAL INTEGRATION
* The core deck's state at zero shift: S_az, S_sum and S_rst open, Cc3 in, S_sh closed
* and the test mux in normal mode. The source holds SUM at Vref, and the inductor ties
* the integrator output to INM at DC. The model bench finds the devices with a junction
* on SUM or INM in the netlist that is simulated and adds their prints before .endc.
vdd_s vdd 0 {vdd}
vref_s vref_s 0 0.7
rref vref_s vref 50
xbias vbn vbp vdd 0 vdd 0 bias
xcore in vref ctia 0 vdd 0 0 vdd 0 vdd vdd vbp vdd 0 core
xcds ctia hold vdd 0 vdd 0 cds
xfol hold out vbn vdd 0 follower
xtest vref in vref hold 0 vdd 0 vdd 0 0 vdd vdd 0 testmux $ normal mode, S_t3 closed
vsum in vref 0

* DC HOLD
* as in the core deck
lfb ctia xcore.inm 1e20
lbias xcore.xota.vbp_f xcore.xota.vbp_h 1e20
lsrc xcore.xota.src_f xcore.xota.src_gate 1e20

.control
set numdgt=12
op
.endc
.end
