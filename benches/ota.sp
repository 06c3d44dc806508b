Elkray OTA open-loop gain over the output swing
.include $ROOT/circuits/ota.spice

* SUPPLY, BIAS AND REFERENCE
vdd_s vdd 0 {vdd}
xbias vbn vbp vdd 0 vdd 0 bias
vref_src vref_s 0 0.7
rref vref_s vref 50

* OTA IN NORMAL INTEGRATION
* S_az and the Cc2 switch open, Cc3 in. The bias hold switches (gate az_b) stay closed,
* so the held bias nodes have a DC path; their state does not change the gain.
vcc cc 0 {vdd}
xota vref inm out 0 0 0 cc vbp vdd 0 ota

* LOAD
* Cint to the virtual ground and C_H behind the closed S_sh
xcint out 0 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xhold out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* DC FEEDBACK, AC DRIVE
* The inductor closes the loop at DC only, so OUT sits at Vref plus the shift and the
* offset, and the capacitor ties INM to the AC source at the 1 Hz of the measurement.
vshift out fb 0
lfb fb inm 1e12
cin inm drive 1e3
vdrive drive 0 dc 0 ac 1

.control
set lowest = 1e3
set lowest_swing = 1e3
foreach shift_mv 0 100 200 300 400 500 600 720
  let shift = $shift_mv / 1000
  alter vshift dc = $&shift
  op
  let level = v(out)
  echo "out_{$shift_mv}mv_v = $&level"
  ac lin 1 1 1
  let gain = db(v(out) / v(inm))
  echo "gain_{$shift_mv}mv_db = $&gain"
  if $shift_mv eq 0
    set at_vref = "$&gain"
  else
    let drop = $at_vref - gain
    echo "drop_{$shift_mv}mv_db = $&drop"
  end
  if gain lt $lowest
    set lowest = "$&gain"
  end
  if $shift_mv le 600
    if gain lt $lowest_swing
      set lowest_swing = "$&gain"
    end
  end
end
let gain_lowest_db = $lowest
let drop_db = $at_vref - gain_lowest_db
* the plan's 0.6 V swing, Vref to Vref + 0.6 V
let gain_swing_db = $lowest_swing
print gain_lowest_db drop_db gain_swing_db
.endc
.end
