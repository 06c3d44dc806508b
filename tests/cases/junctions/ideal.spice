* One junction on SUM at zero bias, one reverse-biased, and one on INM carrying 1 pA forward
.subckt core in vref vss pw
xzero vref vss in vref ideal_nfet w=1u l=1u ad=0 as=1p pd=0 ps=0
xreverse vref vss in vss ideal_nfet w=1u l=1u ad=0 as=4p pd=0 ps=0
xforward vref vss inm pw ideal_nfet w=1u l=1u ad=0 as=1p pd=0 ps=0
caz in inm 1p
.ends core
