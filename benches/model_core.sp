Elkray model: open-loop core over the swing, Cint and the rest of SUM, in either gain range

* CORE IN NORMAL INTEGRATION
* S_az, S_sum and S_rst open, Cc3 in, S_sh closed so that C_H loads the output. The
* source in series with SUM sets it at Vref at DC and drives it at AC, and its DC
* current is the leakage into SUM at zero detector bias. The inductor from fb to INM
* closes the loop at DC only, so the output sits at Vref plus the shift and the
* offset, and its DC current is the leakage out of INM, which reaches SUM through Caz.
* The deck holds one core: at ss_cold the extracted core finds no operating point when
* several copies are solved together.
vdd_s vdd 0 {vdd}
vref_s vref_s 0 0.7
rref vref_s vref 50
xbias vbn vbp vdd 0 vdd 0 bias
xcore in vref ctia 0 vdd 0 0 vdd lg lg_b hg vbp vdd 0 core
xcds ctia hold vdd 0 vdd 0 cds
xfol hold out vbn vdd 0 follower
xtest vref in vref hold 0 vdd 0 vdd 0 0 vdd vdd 0 testmux $ normal mode, S_t3 closed
cl out 0 5p
vshift ctia fb 0
vdrive in vref dc 0 ac 1
cshort ctia 0 1e-18 $ 1 kF to hold the output at AC, in the last run

* GAIN RANGE
* High gain: S_g2 holds Cint2's free plate on Vref, so Cint2 adds to SUM. The model bench
* runs the deck again in low gain, with lines at the start of the control section that
* alter these sources (lg to VDD, lg_b and hg to 0), so S_g1 ties the plate to the output.
vlg lg 0 0
vlg_b lg_b 0 {vdd}
vhg hg 0 {vdd}
.csparam vsup={vdd}

* channel wiring estimates
cw_vbp vbp 0 50f
cw_vbn vbn 0 30f
cw_in in 0 10f
cw_ctia ctia 0 10f

* DC HOLD
* as in the noise bench: the held bias nodes float once their switches open
lfb fb xcore.inm 1e20
lbias xcore.xota.vbp_f xcore.xota.vbp_h 1e20
lsrc xcore.xota.src_f xcore.xota.src_gate 1e20

.control
* GAIN OVER THE SWING
* 1 Hz for the gain and the drive admittance, 1 kHz for the unity-gain frequency of
* the one-pole roll-off
foreach shift -100 -50 0 100 200 300 400 500 600 720
  let shift_v = $shift / 1000
  alter vshift dc = $&shift_v
  op
  let level = v(ctia)
  let leak_sum = i(vdrive)
  let leak_inm = i(vshift)
  echo "level_{$shift}mv_v = $&level"
  echo "leak_sum_{$shift}mv_a = $&leak_sum"
  echo "leak_inm_{$shift}mv_a = $&leak_inm"
  ac dec 1 1 1k
  let response = v(ctia) / (v(in) - v(vref))
  let admittance = -i(vdrive) / (v(in) - v(vref))
  let values = real(response[0])
  echo "open_{$shift}mv_1hz_re = $&values"
  let values = imag(response[0])
  echo "open_{$shift}mv_1hz_im = $&values"
  let values = real(response[3])
  echo "open_{$shift}mv_1khz_re = $&values"
  let values = imag(response[3])
  echo "open_{$shift}mv_1khz_im = $&values"
  let values = real(admittance[0])
  echo "drive_{$shift}mv_1hz_re = $&values"
  let values = imag(admittance[0])
  echo "drive_{$shift}mv_1hz_im = $&values"
end

* OUTPUT HELD AT AC
* the drive then sees Cint and the rest of SUM alone
alter vshift dc = 0
alter cshort = 1e3
ac dec 1 1 1k
let admittance = -i(vdrive) / (v(in) - v(vref))
let values = real(admittance[0])
echo "held_1hz_re = $&values"
let values = imag(admittance[0])
echo "held_1hz_im = $&values"
.endc
.end
