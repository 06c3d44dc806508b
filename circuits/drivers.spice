* Switch gate drivers, clock input buffer and SYNC output driver

* SWITCH GATE PAIR
* X is two inverters from the phase input and X_b three, so the X path has the
* weaker last stage to give up about one inverter delay. The two edges cross
* within 60 ps on equal loads and within 120 ps with 5 fF on one output and
* 20 fF on the other, at tt and ss_cold.
.subckt switch_gate d x x_b vdd vss

* input stage, sharpens the 1 ns bridge ramp and drives two gates
xin_n p d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xin_p p d vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* X output, 0.5/1 um: 0.26 ns rise into 20 fF at tt, slowed to meet X_b
xx_n x p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xx_p x p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* X_b extra stage, minimum size, one gate of fan-out
xmid_n q p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmid_p q p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* X_b output, 1/2 um: 0.13 ns rise into 20 fF at tt, makes up the extra stage
xxb_n x_b q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxb_p x_b q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends switch_gate

* DRIVERS
.subckt drivers clk_in clk az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync_d
+ az az_b sum_az sum_az_b rst rst_b sh sh_b t1 t1_b t2 t2_b t3 t3_b frc frc_b lg lg_b hg hg_b en en_b sync vdd vss

* CLOCK INPUT BUFFER
* minimum first stage, about 2 fF on the pad behind 1 kOhm
xclk1_n clk_n clk_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk1_p clk_n clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84/1.68 um puts 0.2 ns edges on the 10 fF clock wire
xclk2_n clk clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk2_p clk clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* SWITCH GATES
* az, sum, t3, frc and hg come active low, so their pairs take the cell's outputs the other way round
xaz az_dn az_b az vdd vss switch_gate
xsum sum_dn sum_az_b sum_az vdd vss switch_gate
xrst rst_d rst rst_b vdd vss switch_gate
xsh sh_d sh sh_b vdd vss switch_gate
xt1 t1_d t1 t1_b vdd vss switch_gate
xt2 t2_d t2 t2_b vdd vss switch_gate
xt3 t3_dn t3_b t3 vdd vss switch_gate
xfrc frc_dn frc_b frc vdd vss switch_gate
xlg lg_d lg lg_b vdd vss switch_gate
xhg hg_dn hg_b hg vdd vss switch_gate
* the bias enable takes a pair too: en_b follows the standby phase
xen stby_d en_b en vdd vss switch_gate

* SYNC OUTPUT
* four stages tapered by about 2.9 from a minimum inverter to 10/20 um give
* edges under 4 ns on the 5 pF pad at ss_cold, which is ample at 1 MHz
xs1_n s1 sync_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_p s1 sync_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2_n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs3_n s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xs3_p s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
xs4_n sync s3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs4_p sync s3 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends drivers
