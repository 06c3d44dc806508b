# LIBRARY AND NETLIST
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design sequencer

# CLOCK
# The channel's clock buffer puts 0.31 ns rising and 0.22 ns falling edges (20 to 80 %)
# on the sequencer's clock, with the 10 fF wire and the 27 flip-flops' 48.3 fF of clock
# pins, in ngspice at tt. The clock is propagated so that the cells see this slew; an
# ideal clock would give them none.
create_clock -name clk -period 1000 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition -rise 0.31 [get_ports clk]
set_input_transition -fall 0.22 [get_ports clk]

# OUTPUT LOADS
# Each phase output drives the input stage of one switch gate pair (0.6/0.15 um NMOS,
# 1.2/0.15 um PMOS), Cint2's two switches and the bias enable included, and sync the
# first inverter of the pad driver (0.42 and 0.84 um).
# The charge drawn from an ideal 0.1 ns step on that input, divided by 1.8 V, is 2.30 fF
# and 1.62 fF in ngspice at tt on either edge, with 20 fF on each gate of the pair and the
# 5 pF pad on sync (tests/test_power_loads.py).
set_load 0.00230 [get_ports {az_n sum_n rst sh t1 t2 t3_n frc_n lg hg_n stby}]
set_load 0.00162 [get_ports sync]

# ACTIVITY AND POWER
read_vcd -scope $env(SCOPE) $env(VCD)
report_activity_annotation -report_unannotated
report_net -digits 6 clk
report_power -digits 6
