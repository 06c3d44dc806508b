* Reset switch across Cint
.subckt reset sum out rst vref
* NMOS alone, in the isolated p-well at Vref that it shares with S_sum and S_az. S_rst closes
* only once auto-zero has brought CTIA to Vref, so it never has to pass the top of the swing,
* and its SUM diffusion sits at zero bias, where it leaks nothing net and needs no PMOS
* diffusion to balance it. Minimum width: with no body effect it is still a few kOhm at
* ss_cold, far below the old transmission gate that set the reset loop's pole, and its
* channel charge, which reaches CTIA on opening, is about half that of a 1 um switch.
* The SUM diffusion is shared with S_sum; each device carries half of it.
xrst_n out rst sum vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.4 ps=0.7
.ends reset
