.subckt bias vbn vbp en en_b vdd vss

* BETA MULTIPLIER CORE
* One unit W=4 L=8 throughout the core and its copies, so every ratio is a count of
* repeated instances. L=8 keeps the drain-induced shift between the diode and the copy
* small, which is what sets the core's supply sensitivity.
xmp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core unit
xmp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core unit, diode
xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core unit, diode
xmn2a pg ng ns vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4 units
xmn2b pg ng ns vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2c pg ng ns vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2d pg ng ns vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs ns vss vss sky130_fd_pr__res_high_po w=0.35 l=120 $ about 112 kOhm, 0.53 uA per core branch at tt

* START-UP
* The pull-up stack holds x high while the core is off, so xmsi draws current from pg into
* ng. Once ng rises, xmsd sinks several times the stack's current and turns xmsi off. The
* branch senses the core's own current through ng, not the supply's ramp, so it also
* restarts the core when the enable rises with VDD already steady.
xmsu0 su0 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the stack in standby
xmsu1 su1 vss su0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ six in series, about 90 nA
xmsu2 su2 vss su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu3 su3 vss su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu4 su4 vss su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu5 su5 vss su4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu6 x vss su5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd x ng vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core unit
xmsi pg x ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off by 0.5 V once settled

* ENABLE
* In standby the core's gates go to the rails and so do both outputs, which turns off every
* mirror of the channel, and x is held low so that xmsi cannot start the core against them.
* Minimum devices: each only holds a node at a rail.
xen_pg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_ng ng en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_x x en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_vbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_vbn vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT MIRRORS
xmpoa vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two core units
xmpob vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same L as the follower sink
xmnoa vbp ng vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two core units
xmnob vbp ng vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same L as the OTA tail and load

* WIRING ESTIMATE
* About 300 um of met2 from the bias block to the channel's mirror gates
xcwp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwn vbn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends bias
