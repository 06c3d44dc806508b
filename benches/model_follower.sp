Elkray model: follower transfer over the hold range
vdd_s vdd 0 {vdd}
xbias vbn vbp vdd 0 vdd 0 bias
xfol hold out vbn vdd 0 follower
vhold hold 0 0.7
cl out 0 5p
cw_vbn vbn 0 30f
cw_vbp vbp 0 50f

.control
set wr_singlescale
set wr_vecnames
dc vhold 0.5 1.6 0.005
let hold = v(hold)
let out = v(out)
wrdata follower.dat hold out
.endc
.end
