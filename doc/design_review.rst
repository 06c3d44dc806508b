Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults they could show.
A second review of the plan added cases S1 to S3.
A review of the first cut, its netlists, benches and CI waveforms, added C1 to C9, and a review of the planned fixes added P1 to P4.
A review of the landed specification added D1 to D10, and a review of the plan's next steps added E1 to E5.
The table keeps each finding, what was changed and the run that covers it.
Where a fix is still being built, the row names the run that will show it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Test inject switched the pad current into SUM on the edges that take V_R and V_S.
       The 2 pF pad cuts the feedback factor to under 0.01, so the integrator lagged the
       current step and Cint read 3 to 27 % high.
     - blocks cint_recovery
     - The pad current flows through the whole test-inject mode. S_sh tracks during the
       50 us integration and the tester fits OUT over cycles 47 to 76.
       Cint = -Av/(R dk/dV_TIN) over three TIN steps.
     - testmode bench at every corner, and the project's row cint_recovery_pad_5pf,
       which holds the tester's Cint within 2 % with a 5 pF pad at tt and ff_hot.
   * - R2
     - A Cint reference taken as mean charge over step keeps offset charge, 3 to 4 % at
       the 10 mV step.
     - blocks cint_recovery
     - The reference is a least-squares slope of charge against the integrator output
       over the tester's window (refined by S1).
     - testmode.cint_error_pct
   * - R3
     - The MIM edge term spreads a 20 fF plate from 16.75 to 23.7 fF, which pushed the
       5 pA swing past the window at ff_hot and 12 pA past the OTA's top of swing at an
       ss, 0 C, cap-low crossing.
     - blocks function_corners
     - Cint is one 3.05 um plate, 20.5 fF typical. The frame window is 180 to 310 mV.
     - frame at every corner, and the 12 pA frame at ss, 0 C with low passives in
       `make crossings` on the power bench: 671.1 mV with 0.198 V of headroom in
       its run of commit a0f936c (Runs outside CI, Crossings).
   * - R4
     - The noise budget was set at 27 C with nominal capacitors; at ff_hot it came to
       2.02 to 2.27 mV.
     - blocks noise
     - Caz is 50 pF and Cc2 90 pF of stacked MIM (see C2).
     - the model bench's .noise runs and noise row at every corner.
   * - R5
     - The efficiency figure subtracted a dark frame from the detector channel only, and
       the default gmin adds about 1 pA per junction.
     - blocks injection_efficiency
     - Efficiency = (S_det(5 pA) - S_det(0))/(S_ideal(5 pA) - S_ideal(0)).
       The configuration sets gmin = 1e-15 for every bench.
     - frame at every corner, with both dark channels in the same deck, and `make gmin`,
       which reruns the frame and bias benches at ff_hot with gmin a hundred times
       lower (Runs outside CI, Gmin).
   * - R6
     - INL follows how the gain changes over the swing, not its floor.
     - blocks inl
     - The OTA should hold 86 dB at mid-swing and stay within 3 dB of it up to
       Vref + 0.6 V.
     - inl at every corner, and the ota bench, which prints the open-loop gain over the
       swing at every corner
   * - R7
     - pfet_01v8_lvt has \|Vt\| near 0.62 V at ss and 0 C, so the OTA's input
       common-mode limit is about 0.80 V.
     - costs margin
     - Vref is 0.70 V and the pair's n-well is tied to its common source.
     - every row at ss_cold
   * - R8
     - The sequencer runs as RTL and draws no supply current in the frame bench.
     - costs honesty of the power row
     - The power bench runs the sequencer synthesized onto sky130_fd_sc_hd as the kit's
       transistor-level cells, and prints its figure only for a whole normal frame in
       which CTIA auto-zeroes to Vref and the swing lies in the function window.
     - power bench at tt
   * - R9
     - Each fault reruns its row at every corner.
     - cosmetic
     - The planted fault is on the short start-up bench.
     - CI wall time
   * - S1
     - The V_R wait of 15 us allows a time constant of 3.75 us, but the pad raises the
       summing-node capacitance so that the integrator lags by about 11 us. A reference
       built from the same lagging output shares the error.
     - blocks cint_recovery
     - Cc1 alone compensates test-inject integration and is 0.5 pF. The reference is the
       charge that reached the feedback (ammeter charge less the charge given up by Cj,
       Rj and the pad) against the integrator output. Caz passes on only what INM's own
       capacitance takes, well under 1 fA in the fit window.
     - testmode at every corner
   * - S2
     - In test inject S_sh closed on the edge that opens S_rst, so a few ns of skew let
       the old hold charge reach SUM through S_rst and corrupt the ramp.
     - blocks cint_recovery after routing
     - S_sh closes at cycle 23, while S_rst is still closed, and opens at 77.
     - logic bench (inject cycles 23 to 26 checked), the planted fault
       tests/faults/sequencer_sh_edge.patch, and the testmode bench
   * - S3
     - A 10 us supply ramp can start the bias through coupling capacitance, so the
       start-up bench could pass a circuit that stays off on a slow ramp.
     - blocks startup
     - The start-up branch is static. The bench runs a 10 us and a 10 ms ramp from zero
       with gmin = 1e-15, and the figure is the worse of the two.
     - startup at every corner, and the planted fault tests/faults/bias_startup.patch
   * - C1
     - C_H started from its previous level and S_sh closed only 3 cycles before it
       opened, so 2.5 mV of the kick was left at ss_cold.
     - blocks model_agreement
     - S_sh closes at cycle 23 inside reset for V_R and at cycle 1002 for V_S, with the
       opening edges kept at 42 and 1042. Reset runs with Cc1, Cc3 and Cc4 (16 pF), so
       the kick is gone before S_rst opens. The integrator's time constant after the
       kick is about 3.5 us, so the 40-cycle window is over ten time constants.
     - the residual bench and the project's row sample_residual, at most 0.1 mV at every
       corner for a full-swing step on C_H in either direction
   * - C2
     - The input pair's gate capacitance on SUM raised the noise gain, then estimated at
       about 118 (the model bench reads about 85 at ff_hot, see D2).
     - blocks noise
     - The noise bench found the bias block's noise coupled through the tail node to be
       the largest term. The OTA's bias references are sampled in auto-zero and held in
       integration, Caz is 50 pF, Cc2 90 pF, and the mirror larger (Design failures,
       Output noise far over the limit).
     - the model bench's noise row at every corner; the 1.6 mV target is missed and
       stands on the open list
   * - C3
     - The tester's Cint read 1.1 to 1.8 % high, and a 5 pF pad moved it by 2.5 %.
     - erodes cint_recovery
     - Cc1 alone is 0.5 pF in test inject, while normal integration adds Cc3 for noise.
     - testmode at every corner and the row cint_recovery_pad_5pf at tt and ff_hot
   * - C4
     - Every transient bench found its operating point only through the transient
       fallback, because HOLD and the test mux's mid node floated in reset.
     - erodes every transient figure
     - The reset state closes S_t3 and S_frc as well, and is the all-zero word of the
       sequencer's outputs (S_az, S_sum, S_t3 and S_frc come active low), which is what
       the bridges give at the operating point.
     - logic bench (reset state checked), and no run.log of the CI run says "Transient op"
   * - C5
     - Several figures could not fail: a clamped overshoot, an unsigned swing, the
       largest tail Vsd, a force sweep without 0.70 V, a bias window on an S_sh edge,
       untested test-inject loops and an untested post script.
     - erodes every row these figures judge
     - Each loop of the stability bench must cross a level in the right direction, test
       inject is stepped with the pad and C_H, the swing is signed, the tail Vsd is the
       smallest, the force sweep samples 0.70 V and the bias window ends before cycle 42.
       On the extracted core the tail probe first reached no node and printed VDD; it now
       probes the tail under both netlists' names and voids the run when neither reaches it.
     - the benches' own output, and tests/test_bench_testmode.py
   * - C6
     - The gmin check and the OTA's gain over the swing rested on hand runs.
     - erodes two claims
     - `make gmin` reruns the frame and bias benches at ff_hot with gmin at 1e-17, and
       the ota bench prints the open-loop gain over the swing.
     - Runs outside CI, Gmin, and the ota bench at every corner
   * - C7
     - CI took 144 CPU-minutes, inl and frame most of it.
     - blocks a 2-core machine
     - About 70 % of a frame's time points followed the clock buffer's edges. The frame,
       INL, bias and stability benches clock the shared sequencer from the bench, the
       power bench and the test-mode bench keep the whole channel, and the benches
       leave reset after 5 us.
     - CPU-minutes of the clean-clone CI run, in the README
   * - C8
     - Only the first frame after reset was ever measured.
     - erodes every frame figure
     - C1 and C4 make the first frame start from defined levels. On the extracted core the
       held source gate still relaxed inside auto-zero after a frame and left 0.148 %
       between the frames; a second 20 pF hold on it leaves 0.055 %, and 0.032 % with
       the redrawn core in the run of commit a0f936c.
     - `make frames`, two consecutive frames at tt (Runs outside CI, Two frames)
   * - C9
     - A machine path in sizing/tables.py, mode 11 untested, the 128-channel column on no
       list, and documents cited by file name.
     - cosmetic
     - sizing/tables.py reads $PDK_ROOT, the logic bench runs mode 11 frames, the column
       is later work on the open list, and documents are cited by title.
     - logic bench
   * - P1
     - A reset state closing S_frc only left the test mux's mid node floating.
     - erodes the operating point
     - The reset state closes S_t3 and S_frc.
     - logic bench
   * - P2
     - A 150 CPU-minute budget was already spent by the first cut's benches.
     - blocks a 2-core machine
     - 180 CPU-minutes for the whole CI, with the power row on a one-channel bench at tt.
     - CPU-minutes of the clean-clone CI run, in the README
   * - P3
     - A hundredfold slip in C_H adds about 0.9 mV of noise and would pass once the noise
       is under 1.6 mV, so it is no fault.
     - erodes the planted faults
     - The model's fault must move a model figure and fail a row through a block that
       is still a schematic.
     - the planted fault sh_pmos_gate (the PMOS half of S_sh gated by sh), which moves
       the model bench's held-state noise and fails model_agreement
   * - P4
     - Fifteen cycles of V_S tracking hold only with the first cut's compensation, and
       cap low swings 0.71 V.
     - blocks model_agreement
     - S_sh tracks for 40 cycles, measured against the time constant after the resize,
       and the residual bench steps C_H by the corner's own full swing.
     - residual bench at every corner
   * - D1
     - The noise estimate had no junction noise. At ff_hot the switch diffusions on SUM
       leak about 0.34 pA through their NMOS junctions and as much through the PMOS
       diffusions drawn to cancel it, and BSIM4 in ngspice has no junction noise source.
       q I t_int over Cint squared gives about 0.6 mV at OUT, so the 1.82 mV total
       becomes about 1.9 mV.
     - erodes noise to 5 % of margin
     - A junction noise term, junction_mv, in the model bench, counting every junction
       on SUM and INM (see E2). S_sum, S_rst and S_az are NMOS alone in an isolated
       p-well at Vref, so their junctions sit at zero bias and need no balancing PMOS,
       and S_sum and S_rst share one minimum SUM diffusion. On the extracted core at
       ff_hot the gross junction current fell from 940 to 411 fA and the term from 0.67
       to 0.46 mV (Design failures, Junction noise on SUM and INM).
     - the model bench's junction_mv and noise row at every corner; in the clean-clone
       CI run of commit 958ade5, junction_mv reads 0.457 mV at ff_hot (411 fA gross)
       and 0.036 mV at tt, with a dark current of -1.42 to 4.90 fA over the corners
   * - D2
     - The noise comes mostly from the mirror (xld1 and xld2 near 60 % of the integration
       term at ff_hot) and the auto-zero term from the driver, Rz and the mirror, while
       the documents named the input pair. The records gave noise gains of 118 and 120,
       where the model bench reads about 85 at ff_hot and 70 at tt.
     - erodes noise; records wrong
     - The input pair went to W/L 120/3 for more gm1 at the same area, each mirror side to
       two 14/14 devices in series, twice the area at the same W/L, and S_az and S_sum to
       0.42/0.6 um, whose Ron filters the output noise that Caz samples. The model bench at
       ff_hot on the extracted core reads 0.92 mV for the auto-zero term (1.24 before)
       and 1.02 mV for integration (1.26), 1.48 mV in all with junction_mv (Design
       failures, Noise target). The records give the model bench's noise gains.
     - the model bench's noise terms at every corner; in the clean-clone CI run of
       commit 958ade5 at ff_hot, 0.915 mV auto-zero, 1.018 mV integration, 0.167 mV
       follower, 0.262 mV flicker cross term and 0.457 mV junctions, 1.476 mV in all
       (164 electrons at the input), and 1.07 mV at tt
   * - D3
     - The power bench ran the sequencer as 1,300 kit-cell transistors over a whole
       frame, 67 of the 68 minutes of a clean-clone CI run of commit c5b9242, for
       0.58 of 51.39 uW, and no open item said that the 30-minute aim was missed.
     - blocks the CI aim
     - The power bench runs the channel with the sequencer as XSPICE gates and adds the
       sequencer's power from the kit's Liberty tables with the switching activity of
       the same frame. `make power-cells` runs the kit-cell frame outside CI as the
       cross-check.
     - the clean-clone CI run of commit 958ade5: 12 min 35 s and 73.4 CPU-minutes, in
       the README; `make power-cells` at commit a0f936c reads 51.467 uW at tt against
       the bench's 52.073 uW, 1.2 % apart, the logic's share from Liberty being the
       higher (the datasheet gives the reason)
   * - D4
     - The open list blamed signoff for labelling the channel's rows schematic, though
       signoff labels a figure schematic when any block of its bench is one, and five of
       the six blocks are. The README's table put model figures in its extracted-core
       column and left judged rows (paper, logic, flow) blank.
     - costs honesty of the records
     - The tool row is gone. doc/results.py writes one table from the report.json of
       both configurations into the README and the datasheet, with every judged row's
       worst figure and a From column (extracted core with schematic blocks, schematic,
       model with parameters from block runs, model with the published parameters, RTL,
       routed sequencer). The README lists what each bench simulates from layout and
       from schematics.
     - tests/test_results.py (known lines, every judged row with a figure, a missing
       report section or figure fails), and the tables of the clean-clone CI run of
       commit 958ade5 in the README and the datasheet
   * - D5
     - Checks not made were not written down: signoff runs no antenna rules, density
       rules run only on cells marked density = true, the 30-minute CI aim is missed,
       and the README said that every bench simulates the extracted netlist, while ota
       and startup simulate schematics.
     - costs honesty of the records
     - The README's section Checks not made and the open list give each with its
       reason, and the README's bench table gives each bench's extracted and schematic
       blocks.
     - the records
   * - D6
     - The bias bench measured the first frame after the operating point, in a 10 us
       window early in integration, where later frames carry more from the held source
       gate's relaxation.
     - erodes one figure
     - The bias bench clocks two frames, each only up to cycle 45, and RST_N restarts the
       sequencer when the second frame would start, so the second frame follows a whole
       frame of hold. The bias is averaged from the V_R sample to cycle 1002. Without
       mismatch it read within 0.02 uV of two fully clocked frames at tt and ss_cold
       (ngspice runs, not recorded), for about 7 CPU-seconds a sample against 3.9 before. Later frames drift further
       as the held gates reacquire (see D10), which stands on the open list.
     - bias_error at every corner; `signoff sim signoff/elkray.toml bias --corner tt
       --samples 30` at commit 56f1ea8 gives a worst of 0.0099 mV (sample 19), where the
       first frame's window gave 0.0380 mV (sample 9)
   * - D7
     - Mismatch samples vary threshold only: the kit's continuous models apply delvto,
       and their mobility and oxide lines are commented out, so the offset before
       auto-zero is understated.
     - costs honesty of one reported row
     - The offset row says so in the README's and the datasheet's table, and the README's
       Checks not made gives the reason.
     - tests/test_results.py (the caveat on the row), and the records
   * - D8
     - Records cited documents by file name, and two failure notes described runs as
       done by hand with no record.
     - cosmetic
     - Documents cite each other by title and section. Runs are named by their command
       and record, and a run that left no record says so.
     - the records
   * - D9
     - The same facts stood in several places and drifted: the bench sources in eight
       decks, the frame timing in four files, the pin table in the README and the
       datasheet (VREF's range differed), and `make frame` rewrote a committed plot.
     - costs maintenance
     - benches/sources.inc holds the bench sources of the frame, INL, two-frame and model
       decks. doc/results.py writes both pin tables from doc/pins.csv and the datasheet's
       timing tables from the sequencer's RTL. `make frame` plots under build/.
     - tests/test_results.py (the documents' pin and timing tables equal the generated
       ones), and `signoff sim` of each changed deck at tt before and after, with the
       same figures
   * - D10
     - The OTA's held bias gates are refreshed only in auto-zero (20 of 1050 cycles), so
       in running frames they settle near 7 ms at ss_cold, and after the 1.5 ms power-up
       hold frame 2 differs from frame 1 by 0.24 % there.
     - erodes the first frames' accuracy
     - Most of the early frames' drift came from the auto-zero loop, not the held gates:
       the first auto-zero after reset starts with the integrator at Vref, each later one
       from the integrator's level at the end of the frame before, and the loop does not
       quite settle in its 20 cycles. An overload, which leaves the second stage in
       saturation, made it worse (1.79 % on the next frame; Design failures, Memory of an overload). S_rst now
       closes again in cycles 1043 to 1048, so every auto-zero starts with the integrator
       at Vref. The datasheet states where frames settle after power-up, waking and
       overload.
     - make settling at ss_cold (Runs outside CI, Settling): after power-up, waking and
       an overload frame every frame agrees with the tenth within 0.05 %; the
       overload_recovery row at every corner
   * - E1
     - Priced in deck-frames, separate low-gain, efficiency, overload and test-mode decks
       would add roughly as much again as the landed benches.
     - erodes the CI budget
     - The low-gain channels join the frame, INL, stability, residual and test-mode decks.
       With them the first clean-clone CI took 57 minutes and 320 CPU-minutes, so the
       decks with several channels solve with KLU, and those with a shared sequencer drive
       it from an XSPICE oscillator, whose edges set no analog time points (Design
       failures, CI time with both ranges). The README gives CPU-minutes by bench.
     - the clean-clone CI run of commit a8a3ceb: 17 min 6 s and 91.4 CPU-minutes, with
       the minutes by bench in the README
   * - E2
     - The auto-zero term alone is 1.24 mV at ff_hot, so a quieter mirror cannot bring the
       total to 1.6 mV, and a junction at zero bias is not silent (4kT g0 = 4q Is).
     - blocks the noise target
     - junction_mv counts each junction on SUM as 2q of the sum of its forward and
       reverse currents. The diffusion area on SUM is cut first, and the auto-zero term
       is brought down as well. If 1.6 mV is out of reach, the best figure after three
       recorded attempts stands on the open list. The attempts are in Design failures,
       Noise target; the redrawn core reaches 1.476 mV, inside the target.
     - the model bench's junction_mv and noise row at every corner, in the clean-clone
       CI run of commit 958ade5 (see D1 and D2)
   * - E3
     - A well at Vref for S_rst's PMOS puts its other diffusion on CTIA, up to 1.42 V, so
       the p+ junction would be forward-biased by about 0.6 V and sink tens of nA from
       the OTA output near full scale.
     - blocks the frame rows near full scale
     - The switches on SUM and INM are NMOS in an isolated p-well at Vref, and no PMOS
       well sits at Vref beside CTIA.
     - LVS of the redrawn core, and the frame and INL rows at every corner, in the
       clean-clone CI runs of commits 958ade5 and a8a3ceb
   * - E4
     - A 128-channel column draws about 3.6 mA along rails that cross each macro, and a
       10 um met4 rail fed from one end drops about 0.1 V against 0.10 V of margin at
       ss_cold.
     - blocks the column
     - Later work: the channel drawn at the array's pitch (Elkray channel architecture,
       Step 2), with rails sized for at most 10 mV fed from both ends.
     - that work's run of the shortest channel bench at ss_cold with the far channel's
       supplies, kept as a row or listed
   * - E5
     - The XSPICE gates draw nothing, so a standby current from the transient omits the
       clocked logic, and waking from standby restarts the bias from zero current with
       VDD steady, which the supply-ramp start-up row never shows.
     - erodes the standby figures
     - The standby bench adds the logic that keeps running in standby from the kit's
       Liberty tables with a standby frame's activity (elkray/bench_standby.py), as the
       power bench does for a normal frame. The bias's start-up branch senses the core's
       own current through ng, and the enable holds x low in standby so that the branch
       restarts the core when the enable rises. The start-up bench runs an enable edge
       with VDD steady beside its two supply ramps.
     - standby_current at tt, standby_transistors and startup_enable at every corner, in
       the clean-clone CI run of commit a8a3ceb
