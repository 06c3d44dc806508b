Elkray power with kit cells: one channel with its sequencer as the kit's cells over a normal frame at 5 pA
.include $ROOT/circuits/channel.spice
.include $ROOT/build/logic/sequencer_cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* At ngspice's default trtol of 7 the simulator accepted time steps across which the
* cells' latches flipped, and the counter stuck in auto-zero. The other benches run at 1,
* which ngspice sets itself where XSPICE devices are present, so this one sets it too.
* KLU takes about a third off the run with some 1,300 cell transistors. At KLU's default
* pivot threshold of 1e-3, no Newton route found this deck's operating point at ss_cold
* and at the 12 pA ss_cold crossing; at the crossing ngspice's 10 us transient fallback
* left the OTA's held biases 0.2 V and 0.45 V off their references, and CTIA sat 0.64 V
* under Vref in auto-zero. At 1e-2, gmin or source stepping converges at the four corners
* and the three crossings, on the values that ngspice's own solver finds, for about 6 %
* more time.
.option trtol=1 klu pivrel=1e-2

* CHANNEL WITH THE CELL SEQUENCER
* The XSPICE gates of the channel's own top level draw no supply current, so here the
* sequencer is the kit's cells, synthesized from the same RTL (make logic).
.subckt channel_cells vdd vss vref in tin out clk rst_n mode1 mode0 gain sync vdd_logic
xseq clk_buf rst_n mode1 mode0 gain sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d vdd_logic vss sequencer
xpath vdd vss vref in tin out clk clk_buf sync_d az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync channel_path
.ends channel_cells

* BENCH SOURCES
.param iph=5p
vdd_s vdd 0 {vdd}
.include $ROOT/benches/sources.inc
.include $ROOT/benches/analog_clock.inc

* CHANNEL AND DETECTOR
* The cells take their supply through their own zero-volt source, so that their share,
* output edges into the drivers included, can be set beside the Liberty estimate.
xch vdd 0 vref in tin out clk rst_n mode mode gain sync vdd_logic channel_cells
vlogic vdd vdd_logic 0
cj in vref 1p
rj in vref 1g
iph in vref pwl(0 0 1u {iph})
cl out 0 5p
csync sync 0 5p
.csparam vsup={vdd}
.csparam iph_a={iph}

.control
save v(sync) v(out) v(xch.xpath.ctia) v(vref) i(vdd_s) i(vlogic)
save v(xch.az_dn) v(xch.sh_d)
tran 20n 1.06m 0 200n
let vhalf = vsup / 2
meas tran t0 when v(sync)=$&vhalf rise=1
let te = t0 + 1050u
meas tran isup avg i(vdd_s) from=$&t0 to=$&te
let power_uw = -1e6 * vsup * isup
meas tran ilogic avg i(vlogic) from=$&t0 to=$&te
let logic_power_uw = 1e6 * vsup * ilogic
let analog_power_uw = power_uw - logic_power_uw
let tr = t0 + 1000u
let ts = t0 + 1049u
meas tran vr find v(out) at=$&tr
meas tran vs find v(out) at=$&ts
let swing_mv = 1000 * (vs - vr)
meas tran ctia_top max v(xch.xpath.ctia) from=$&t0 to=$&te
let top_room_v = vsup - ctia_top
print swing_mv top_room_v

* LEVEL CHECK
* The figure also stands only for a working channel. In auto-zero the OTA holds CTIA at
* Vref plus its own offset, a few mV, so CTIA more than 50 mV from Vref just before S_az
* opens means the integrator is not in its loop. The CDS swing must lie in the function
* rows' window, 180 to 310 mV at 5 pA, scaled to the bench's photocurrent.
let taz = t0 + 19u
meas tran ctia_az find v(xch.xpath.ctia) at=$&taz
meas tran vref_az find v(vref) at=$&taz
let az_level_mv = 1000 * (ctia_az - vref_az)
let swing_low_mv = 180 * iph_a / 5p
let swing_high_mv = 310 * iph_a / 5p
print az_level_mv swing_low_mv swing_high_mv
let level_ok = abs(az_level_mv) lt 50 and swing_mv gt swing_low_mv and swing_mv lt swing_high_mv

* FRAME CHECK
* The figure stands only for a whole normal frame: the cells' sync comes back after 1050
* cycles, S_az opens at cycle 20 and S_sh at 42 and 1042, each within 0.1 us.
meas tran t_next when v(sync)=$&vhalf rise=2
meas tran az_open when v(xch.az_dn)=$&vhalf rise=1 from=$&t0
meas tran sh_open_r when v(xch.sh_d)=$&vhalf fall=1 from=$&t0
meas tran sh_open_s when v(xch.sh_d)=$&vhalf fall=2 from=$&t0
let err_sync = abs(t_next - t0 - 1050u)
let err_az = abs(az_open - t0 - 20u)
let err_r = abs(sh_open_r - t0 - 42u)
let err_s = abs(sh_open_s - t0 - 1042u)
let frame_error_us = 1e6 * max(max(err_sync, err_az), max(err_r, err_s))
print frame_error_us
* Both tests are written so that a measurement that failed leaves no figure.
if frame_error_us lt 0.1
  if level_ok
    print power_uw logic_power_uw analog_power_uw
  else
    echo "power: the channel's levels are off (CTIA $&az_level_mv mV from Vref in auto-zero, swing $&swing_mv mV), so no figure"
  end
else
  echo "power: the cell sequencer's frame is off by $&frame_error_us us, so no figure"
end
let points = length(time)
print points
linearize v(out) v(xch.xpath.ctia)
let out = v(out)
let ctia = v(xch.xpath.ctia)
set wr_singlescale
set wr_vecnames
wrdata frame.dat out ctia

.endc
.end
