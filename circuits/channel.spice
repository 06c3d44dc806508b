* Elkray channel top level

* SEQUENCER AND BRIDGES
* the sequencer as Yosys synthesizes it, written as XSPICE gates and flip-flops
* (make logic), whose state ngspice restores with each rejected time step; benches
* with several channels share one instance of this block, as the channels of a
* column share one sequencer
.include "$ROOT/build/logic/sequencer_gates.spice"
.subckt phases clk_buf rst_n mode1 mode0 gain sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d
* one fixed threshold: adc_bridge takes no parameter expression, and a gap between
* in_low and in_high gives an unknown level that a flip-flop would take as a clock edge
.model clock_to_logic adc_bridge in_low=0.8 in_high=0.8
aclk [clk_buf] [dclk] clock_to_logic
xsequence dclk rst_n mode1 mode0 gain sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sequence
.ends phases

* The sequencer and its bridges behind a digital clock input. phases above bridges an
* analog clock into it; the benches with a shared sequencer drive it from an XSPICE
* oscillator instead, so that no analog clock edge sets their time points. The bridge
* models repeat the threshold of clock_to_logic, since a model inside a subcircuit is
* local to it.
.subckt sequence dclk rst_n mode1 mode0 gain sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d
.model to_logic adc_bridge in_low=0.8 in_high=0.8
.model to_switch dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
ain [rst_n mode1 mode0 gain] [drst_n dmode1 dmode0 dgain] to_logic
xlogic dclk drst_n dmode1 dmode0 dgain dsync daz_n dsum_n drst dsh dt1 dt2 dt3_n dfrc_n dlg dhg_n dstby sequencer_gates
aout [dsync daz_n dsum_n drst dsh dt1 dt2 dt3_n dfrc_n dlg dhg_n dstby] [sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d] to_switch
.ends sequence

* DRIVERS AND ANALOG PATH
.subckt channel_path vdd vss vref in tin out clk clk_buf sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync
xdrv clk clk_buf az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync_d
+ az az_b sum_az sum_az_b rst rst_b sh sh_b t1 t1_b t2 t2_b t3 t3_b frc frc_b lg lg_b hg hg_b en en_b sync vdd vss drivers
xbias vbn vbp en en_b vdd vss bias
xcore in vref ctia az az_b sum_az rst t3 lg lg_b hg vbp vdd vss core
xcds ctia hold sh sh_b vdd vss cds
xfol hold out vbn vdd vss follower
xtest tin in vref hold t1 t1_b t2 t3 t3_b frc frc_b vdd vss testmux

* WIRING ESTIMATES
cw_vbp vbp vss 50f
cw_vbn vbn vss 30f
cw_in in vss 10f
cw_ctia ctia vss 10f
cw_clk clk_buf vss 10f
.ends channel_path

* CHANNEL
.subckt channel vdd vss vref in tin out clk rst_n mode1 mode0 gain sync
xseq clk_buf rst_n mode1 mode0 gain sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d phases
xpath vdd vss vref in tin out clk clk_buf sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync channel_path
.ends channel
