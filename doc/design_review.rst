Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults they could show.
A second review of the plan added cases S1 to S3.
The table keeps each finding, what was changed and the run that covers it.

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
     - testmode bench at every corner. With a 5 pF pad the tester's Cint moves by 2.5 %
       at tt (`signoff sim signoff/elkray.toml testmode --corner tt --at cpad=5p`),
       against the 0.5 % wanted, so it stays in signoff/pending.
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
     - frame at every corner. The cap-low crossing at ss, 0 C is not run yet and is
       listed in signoff/pending.
   * - R4
     - The noise budget was set at 27 C with nominal capacitors; at ff_hot it came to
       2.02 to 2.27 mV.
     - blocks noise
     - Caz is 25 pF of stacked MIM. Cc1 + Cc2 is 31 pF in auto-zero and reset.
     - The model and its noise run are not built yet (signoff/pending).
   * - R5
     - The efficiency figure subtracted a dark frame from the detector channel only, and
       the default gmin adds about 1 pA per junction.
     - blocks injection_efficiency
     - Efficiency = (S_det(5 pA) - S_det(0))/(S_ideal(5 pA) - S_ideal(0)).
       The configuration sets gmin = 1e-15 for every bench.
     - frame at every corner, with both dark channels in the same deck. The stability
       and bias benches were also run by hand at ff, 70 C, 1.98 V (typical passives)
       with gmin at 1e-15 and at 1e-17: the dark drift before the charge step moved by
       0.01 pA, the integrator step by 0.005 % and the bias error by 0.4 % of itself.
   * - R6
     - INL follows how the gain changes over the swing, not its floor.
     - blocks inl
     - The OTA should hold 86 dB at mid-swing and stay within 3 dB of it up to
       Vref + 0.6 V. The OTA gives 90 to 91.5 dB at mid-swing and stays within 2.4 dB of
       it up to 1.3 V at every corner (DC sweeps of the OTA, doc/failures.md).
     - inl at every corner
   * - R7
     - pfet_01v8_lvt has \|Vt\| near 0.62 V at ss and 0 C, so the OTA's input
       common-mode limit is about 0.80 V.
     - costs margin
     - Vref is 0.70 V and the pair's n-well is tied to its common source.
     - every row at ss_cold
   * - R8
     - The sequencer runs as RTL and draws no supply current in the frame bench.
     - costs honesty of the power row
     - The power figure covers the analog channel and its drivers only.
     - listed in signoff/pending until the routed sequencer runs as kit cells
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
     - Cc1 was cut to 1.5 pF, which gives about 4 us with the pad at tt. The reference
       is the charge that reached the feedback (ammeter charge less the charge given up
       by Cj, Rj, the pad and Caz) against the integrator output.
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
