* Ideal junctions: emission coefficient 1, bottom area alone, at their nominal temperature
.option gmin=1e-18
.temp 27

.subckt ideal_nfet d g s b w=1u l=1u ad=0 as=0 pd=0 ps=0
mideal_nfet d g s b ideal_nmos w={w} l={l} ad={ad} as={as} pd={pd} ps={ps}
.ends ideal_nfet

* 1 mA/m2, so that a 1 um2 diffusion has Is = 1 fA
.model ideal_nmos nmos level=54 version=4.8 tnom=27 diomod=1 njs=1 jss=1e-3 jsws=0 jswgs=0 rbodymod=0
