* Output source follower
.subckt follower hold out vbn vdd vss
* lvt NMOS in deep n-well, body on its source: no body effect, gain near 0.98
xsf vdd hold out out sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* SINK
* 4 uA from vbn (4x the bias diode); L = 2 keeps its current flat over the swing
xsink out vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.6 as=4.6 pd=32.6 ps=32.6
cw_out out vss 20f
.ends follower
