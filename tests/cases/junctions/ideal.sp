Junction readings of ideal junctions
vref_s vref 0 0.7
vsum in vref 0
vinm xcore.inm vref 0
ipw 0 pw 1p
xcore in vref 0 pw core

.control
set numdgt=12
op
let zero_conductance = @m.xcore.xzero.mideal_nfet[gbs]
print zero_conductance
.endc
.end
