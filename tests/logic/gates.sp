Elkray sequencer gates: the synthesized netlist that the channel benches run, alone
* The stimulus is the one of tests/logic/trace_tb.sv, which runs the RTL; run.sh compares
* the two traces with tests/logic/trace.py. Every output is sampled once a microsecond,
* half a clock period after the rising edge.
.include ../../build/logic/sequencer_gates.spice

* STIMULUS
* rising clock edges at 0.5 us + k us
* reset released at 2.2 us, so the first frame starts at 2.5 us; pulsed again at 4500.2 us
* mode 00 normal, 01 from 500 us (the second frame is test inject), 10 from 1100 us (the
* third is force), 11 from 1180 us (the fourth is standby, from 1212.5 us), 00 from
* 1500 us (two wake frames from 2262.5 us, then a normal frame from 4362.5 us)
* gain 1 from 400 us (the second and third frames and the one after the wake frames are
* in low gain), 0 from 4400 us (the frame after the second reset is in high gain)
vclk clk 0 pulse(0 1.8 0.5u 1n 1n 499n 1u)
vrst rst_n 0 pwl(0 0 2.2u 0 2.201u 1.8 4500.2u 1.8 4500.201u 0 4502.2u 0 4502.201u 1.8)
vmode1 mode1 0 pwl(0 0 1100u 0 1100.001u 1.8 1500u 1.8 1500.001u 0)
vmode0 mode0 0 pwl(0 0 500u 0 500.001u 1.8 1100u 1.8 1100.001u 0 1180u 0 1180.001u 1.8 1500u 1.8 1500.001u 0)
vgain gain 0 pwl(0 0 400u 0 400.001u 1.8 4400u 1.8 4400.001u 0)

* LOGIC
.model to_logic adc_bridge in_low=0.9 in_high=0.9
.model to_level dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
ain [clk rst_n mode1 mode0 gain] [dclk drst_n dmode1 dmode0 dgain] to_logic
xlogic dclk drst_n dmode1 dmode0 dgain dsync daz_n dsum_n drst dsh dt1 dt2 dt3_n dfrc_n dlg dhg_n dstby sequencer_gates
aout [dsync daz_n dsum_n drst dsh dt1 dt2 dt3_n dfrc_n dlg dhg_n dstby] [sync az_n sum_n rst sh t1 t2 t3_n frc_n lg hg_n stby] to_level

.control
tran 1u 4600u 0 1u
linearize sync az_n sum_n rst sh t1 t2 t3_n frc_n lg hg_n stby
set wr_singlescale
set wr_vecnames
wrdata gates_trace.dat sync az_n sum_n rst sh t1 t2 t3_n frc_n lg hg_n stby
.endc
.end
