# Design failures

Each entry is a failure met while building the channel, with its cause and the fix.

## OTA gain short of 86 dB

The first OTA (input pair L = 2 um, mirror and driver L = 4 um, load L = 2 um) gave 79 dB at tt, 79 dB at ss_cold and 77 dB at ff_hot, in a DC sweep of the open-loop OTA.
Each stage's gain is set by the output resistance of its devices, which grows with L in weak inversion.
Every length was doubled (pair 4 um, mirror and driver 8 um, load 4 um) at the same W/L, which gave 86, 86 and 81 dB at the same three corners.
ff_hot still missed the plan's 86 dB, and at ss_cold the gain fell 5 dB at the top of the swing.

The next sweep showed that the input pair, not the mirror, set the first stage's output resistance: at ff_hot x2 sat at the driver's strong-inversion Vgs of about 0.8 V, which left the pair under 0.3 V.
The driver became five times wider (W = 40 um, L = 8 um). It now runs in weak inversion, gm2 roughly doubles, and x2 drops about 0.2 V below x1, at the cost of about 1 mV of systematic offset that auto-zero stores.
The load went to L = 8 um and runs at a quarter of the bias diode's current density from its own gate bias (a 0.65 uA branch), so it stays saturated down to 0.3 V across it.
The open-loop gain is now 91.5, 91.5 and 90.4 dB at tt, ss_cold and ff_hot at mid-swing, and 91.1, 89.6 and 90.3 dB at 1.3 V, for 19.8 uA at tt (DC sweeps of the OTA alone with an ideal bias current, not recorded).

## Test-mode lag from the input pair's gate capacitance

The input pair (W = 80 um, L = 4 um) has about 1 pF of gate capacitance on INM, and Caz couples it to SUM, so SUM carries about 4 pF with the test pad instead of 3 pF.
With the first Cc1 of 2.9 pF the integrator time constant with the pad would have been about 10 us, too long for the tester's fit from cycle 47.
Cc1 was cut to 1.5 pF, which puts the time constant at about 4 us at tt (measured from the ramp slope of the test-mode bench).
Cc2 stays switched in during auto-zero and reset, where the feedback factor is near 1.

## Several Icarus simulations in one ngspice run

A frame bench with four channels, each with its own sequencer in d_cosim, stopped with "This VVP simulation has already run and can not be reused" and a segmentation fault.
ngspice loads one Icarus simulation a process.
The sequencer and its bridges became their own block (phases), and the multi-channel benches share one instance of it, as the channels of a column do.

## Unknown logic level counted as a clock edge

The first test-mode run gave frames of 67 to 73 cycles instead of 80.
The adc_bridge into the sequencer had in_low = 0.7 V and in_high = 0.9 V, so a time point inside that band gave the unknown level, and Verilog counts 0 to x and x to 1 as two rising edges.
The bridge now has one threshold (0.8 V for both). A parameter expression for the threshold is not accepted by adc_bridge, so the value is fixed.

## Auto-zero loop overshoot at ff_hot

The stability bench gave 12 % overshoot in the auto-zero loop at ff_hot (8 % at tt) against a 10 % limit.
In auto-zero the OTA drives the 25 pF Caz through S_az, so the output pole sits near 1.3 MHz against a unity-gain frequency of 0.3 MHz.
The nulling resistor went from 6 to 11 um of res_high_po (about 7 to 11 kOhm), which puts the left-half-plane zero near that pole, and S_az was doubled to 2 um to lower its resistance.
The overshoot is now 2.6 % at tt and 4.3 % at ff_hot.

## Test-mode Cint error at ff_hot

With the 81 dB OTA the testmode bench gave a Cint error of 4.1 % at ff_hot against the 2 % limit (1.5 to 1.9 % at the other corners).
With 4 pF on SUM in test mode the finite gain takes about 2 % of each ramp, and the integrator's velocity error (Cc1/gm1 over Cint R) about 1 %. Both scale every ramp alike, so the differential fit cannot remove them.
The 90 dB OTA above brought the error to 1.2 to 1.9 % over the four corners.
The velocity error is still about 1 %, and a 5 pF pad moves the reading by 2.5 % at tt (then on the open list).

## Frame swing over the window at ff_hot from dark current

The first full sign-off run gave a 5 pA swing of 310.03 mV at ff_hot against the 310 mV maximum of function_corners.
The stability bench showed the integrator output drifting at about 0.36 pA before its charge step at ff_hot, and the SUM and INM switches explained it: at 70 C an NMOS diffusion at 0.7 V takes about 0.08 pA (W = 0.42 um) to 0.25 pA (W = 2 um) from its node, while the same PMOS diffusion gives back only a sixth of that.
Leakage on INM counts as dark current too, because INM is held by the loop and the charge must pass through Caz.
S_az went back to W = 1 um, which the 90 dB OTA's margin allows, and the PMOS diffusion on SUM, INM and HOLD of every switch is drawn large enough (0.6 um2 and 5.5 um for a 0.42 um switch) to cancel its NMOS partner at 70 C, measured on single diffusions at ff and ss.
The drift at ff_hot is now under 0.01 pA.

## Operating point with every switch open

With the reset state defined in the sequencer, the benches still found an operating point with every switch open, because ngspice's XSPICE bridges hand the analog side an all-zero output word until the first clock edge.
HOLD, the test mux's mid node and the OTA output then floated at the operating point and converged only through gmin stepping or the transient fallback.
The four switches that are closed in reset (S_az, S_sum, S_t3, S_frc) now come from active-low sequencer outputs, so the all-zero word is the reset state, and their gate drivers take the switch-gate cell's two outputs the other way round.
The operating point now has the OTA output on INM, HOLD and mid at Vref.

## S/H kick left on the integrator at V_R

The residual bench (a full-swing step on C_H in either direction) gave 0.60 mV at tt for V_R, with S_sh closed at cycle 23 inside reset.
The reset loop settled the output within 10 uV, but that residual sat on SUM, and when S_rst opened it reached the output multiplied by 1 + C_SUM/Cint (about 70).
With Cc2 in, the reset loop's time constant was about 0.6 us. Cc2 now serves auto-zero alone, and reset runs with Cc1, Cc3 and its own Cc4 (12 pF, time constant near 0.2 us).
At ss_cold a second residual of 0.36 mV came from S_sum: the minimum TG near 0.7 V and the larger Caz left a 6 us time constant on SUM at the end of auto-zero, so the previous frame's level leaked into the stored offset. S_sum went to W = 1 um, and the worst residual is now 0.021 mV (ss_cold).

## Output noise far over the limit

The first noise bench run gave 7.07 mV at ff_hot and 4.61 mV at tt against the 2.0 mV limit (1.6 mV target).
The bias block's noise was 90 % of the integration term: noise on vbp moves the tail node, and the input pair's 1 pF of gate capacitance carries that charge into SUM, about 50-fold at the output. The plan's budget had no term for it.
Three attempts were recorded (noise bench at ff_hot, schematic):

| Attempt | Change | az_sample | integration | total |
|---|---|---|---|---|
| 0 | first cut | 2.45 mV | 6.56 mV | 7.07 mV |
| 1 | tail and source-gate bias sampled in auto-zero and held in integration, Cc2 90 pF, mirror W/L 8/16 | 2.71 mV | 1.49 mV | 3.13 mV |
| 2 | long hold switches with 5 pF, filtering the bias near 15 kHz while sampled, Cc2 45 pF | 1.78 mV | 1.49 mV | 2.37 mV |
| 3 | Caz 50 pF, Cc2 90 pF, Cc3 3 pF, mirror W/L 10/20, S_sum 1 um | 1.37 mV | 1.25 mV | 1.90 mV |

The auto-zero term is now set by the second stage (xdrv and Rz), whose noise a larger Cc2 does not reduce, and by S_sum, where a stronger switch lets more of the output noise across Caz.
The integration term is the input pair and the mirror times the noise gain 1 + C_SUM/Cint (about 85 at ff_hot, from the model bench's Cint of 18.1 fF and 0.53 pF on SUM besides the 1 pF detector).
The total meets the 2.0 mV limit at ff_hot but misses the 1.6 mV target, which stays on the open list.
On the extracted core, after the reset-loop changes below, the same bench reads 1.85 mV at ff_hot.
With the second 20 pF hold on the source gate (the first frame after reset, below), the clean-clone CI run of commit 6af50d8 reads 1.82 mV at ff_hot on the extracted core.

## Bias error from the held bias's own switch

With the bias references held, the bias bench gave 0.35 mV at ff_hot, against 0.02 mV before.
The first hold switch was a long PMOS (L = 20 um), chosen to filter the bias while it was sampled, and its channel charge moved the held tail gate by 6.5 mV when it opened at cycle 20.
The tail current stepped by 0.5 % on the auto-zero edge, and the OTA's offset moved after Caz had stored it.
The filter is now a long always-on PMOS ahead of a short switch, so the step is near 0.1 mV and the bias error is 0.002 mV at ff_hot.

## Reset loop ringing with the test pad

The stability bench's test-inject reset step overshot by 9.8 % at ss_hot.
With the 2 pF pad on SUM, the minimum S_rst and C_SUM made a pole near the reset loop's crossover once Cc2 had left reset.
S_rst went to W = 1 um and Cc4 to 12 pF, and the overshoot is now under 0.3 % at every corner.

## Tester's Cint with a 5 pF pad at ff_hot

With Cc1 at 1 pF the tester's Cint was 2.27 % high at ff_hot with a 5 pF pad.
The velocity error (Cc1/(gm1 Cint R)) and the finite gain with 7 pF on SUM add up.
Cc1 alone, which compensates only test-inject integration, went to 0.5 pF, and the error is now 1.8 % there.

## Simulation time set by the clock buffer

A one-channel frame took 112 time points a microsecond, and a 300 us run took 34,000 points with the channel's clock buffer and 9,300 when the bench clock drove the sequencer directly.
The buffer's 0.2 ns edges set the time step twice a microsecond for the whole matrix.
The frame, INL, bias and stability benches now clock the shared sequencer from the bench, and the power and test-mode benches keep the whole channel with its buffer. The frame bench went from about 11 to about 2.5 CPU-minutes a corner.

## Figures the extracted core broke

The first run on the extracted core voided the frame and INL benches, because the control section's probe of the OTA tail kept the schematic's hierarchical name, which the flat extracted netlist does not have. The tail was then probed through a zero-volt source, on the belief that signoff renames element lines; it does not (see the tail probe below).
The test-mode bench lost its Caz current, a device current inside the core. That term had read zero on the schematic too, because ngspice gives no current for that element, and it is left out (Caz passes on well under 1 fA in the fit window).
The stability bench's test-inject reset step at ss_cold came 0.4 us after S_sh closed, while the channel was still settling from the kick, so its step read 1.4 mV and missed its own threshold. The reset steps are now at cycle 24.5.

## Coupling into the held bias nodes

The first draw of the resized core read 100.10 % efficiency and a 360 mV swing at ff_hot.
The rows and tracks under Cc2 coupled 14.5 fF from the output to the held tail gate and 141 fF to the held source gate. Those nodes float during integration, so the coupling fed back around the 90 dB loop.
The rows they gate now carry a met2 VDD shield and their tracks run below Cc2, which leaves 2 fF and 53 fF.
The extracted core also found no operating point at ss_cold until a 1 fS shunt was put on every node (`rshunt` in the configurations), which moves no other corner's figures beyond the fifth digit.

## A residual that could not fail

On the extracted core without the shunt, the residual bench ran at ss_cold with the integrator at its rail and printed 0.0007 mV.
The bench now fails its run when the reference core's hold node does not climb 0.3 V with the full-scale charge.

## First test-inject frame at the ss, 0 C, low-passives crossing

`make crossings` gave an 18 % Cint error with a 5 pF pad in the first test-inject frame after reset at ss, 0 C, 1.62 V with low passives.
Cc4's free plate had no DC path in the reset state, so the operating point left it near ground, and when S_rst first closed at cycle 22 the 12 pF dumped its charge into the second stage. SUM swung 170 mV and, with 5 pF of pad on it, had not settled when integration began.
Cc4 now has a second switch on az, so it is in during auto-zero and in the reset state, and the same crossing reads 1.9 %.

## First frame after reset against the next

`make frames` on the extracted core read the second frame's swing 0.148 % above the first's at tt, over the 0.1 % that two consecutive frames may differ; the schematic read 0.024 %.
The held source gate of the second stage is the cause. Out couples about 50 fF into it in the drawn core, and the hold's switch steps it as it closes, so at each auto-zero start after a frame it sits some 0.14 mV from its reference, and it relaxes through the long filter PMOS with a time constant near 20 us. The second stage's gate x2 follows it, and the 100 pF of Miller capacitance that auto-zero switches in draws a current that the input pair must supply: 7 uV at INM when S_az opens, which Rj turns into a ramp over the frame. The first frame after reset starts from the operating point, where the hold has nothing to relax.
Three attempts recorded before the fix, each with `signoff sim` of the two-frame bench at tt on the extracted core:

| Attempt | Difference |
|---|---|
| source-gate hold removed, the gate filtered only | 0.711 % |
| filter PMOS L 20 to 10 um (noise estimate 1.873 mV at ff_hot) | 0.220 % |
| filter PMOS L 20 to 5 um (noise estimate 1.935 mV at ff_hot) | 0.208 % |

A faster filter let the gate move more within auto-zero, which is what the Miller capacitance converts.
A second stacked hold of 20 pF on the source gate, drawn at the core's right edge, makes both the step and its slope smaller, and `make frames` now reads 0.055 % (Runs outside CI, Two frames). The core grew from 66,655 to 76,444 um2.
The larger hold treats the slope of the relaxation, not its cause: the holds are refreshed for the whole of auto-zero, while the Miller capacitance is in. A refresh phase that ends some cycles before S_az opens would let the loop settle on a still bias and need no extra area; it needs a new sequencer output, driver and core port, and is not built.

## A tail probe that read no node

The sweeps' frame runs on the extracted core printed a tail Vsd equal to VDD at every corner, and so did the last full sign-off run before it.
The frame and INL benches probed the tail through a zero-volt source to xcore.xota.tail, the schematic's name. The extracted core names the OTA's inner nets flat (xcore.xota_tail), so the source made a node of its own, which the 1 fS shunt held at 0 V, and the print could not fail.
Both benches now put a source on each name and add the two, and a sum under 0.5 V voids the run. A copy of the frame bench with both names wrong was run once to see it voided.

## A stability run that did not repeat

One `make crossings` run of the stability bench at ss, 0 C, 1.62 V with low passives found no response to the charge step in test-inject integration and a slow Vref step in reset, as if the channel were still in auto-zero; the row was left unmeasured.
The same deck and the same extracted netlist, run seven more times in ngspice outside signoff, with no record kept, gave 10,298 time points and the normal response (1.61 %) each time, where the failed run had 10,085. The failed run shared the machine with some twenty other ngspice runs; the others ran with the machine lightly loaded. The cause is not found: the sequencer runs in Icarus through d_cosim, and nothing else in the run is known to depend on more than its inputs.
Runs outside CI kept the failed run, with a second run beside it, until the runs outside CI were repeated with the sequencer as XSPICE gates (see the next note), where the crossing gave its normal response at the first try.

The same loss came back in a clean-clone CI run on a 2-core machine, at ss, 0 C, 1.62 V: the stability bench's measure int_inject_t50 found nothing, and the run failed.
Sixty more runs of the ss_cold deck and of the crossing deck, sixteen of them eight at a time on two cores, all repeated the normal response; the loss was never reproduced.
Both lost runs had the machine loaded, and the only part of a run that depends on more than its inputs is the Icarus bridge of d_cosim: it runs the Verilog simulation in a second thread and passes control between the threads through a mutex and a condition variable, so the order of events can depend on scheduling. That is the suspected cause, not a proven one.
Fix, which did not hold: the sequencer ran compiled by Verilator (through ngspice's vlnggen), which d_cosim calls in ngspice's own thread, with a wrapper giving it one input and one output vector. The ss_cold stability deck printed the same 52 measures with either bridge.

## Switch edges lost in d_cosim

The next clean-clone CI run, with the Verilator bridge, failed twice: the stability bench's test-inject reset and integration measures found nothing at ss_hot, and bias_error read up to 4.70 mV at ff_hot, against 0.036 mV for the same 30 mismatch samples here. Sample 17 read 4.6998 mV where its stored offset is 4.6926 mV, as if the channel integrated with its offset not taken out; 20 of the 120 samples were outside the limit. Both are the first frame of a run.
Cause, found with valgrind and the code model's source: d_cosim (its cfunc.mod, read in ngspice's public repository) keeps the last value it sent on each output in XSPICE event memory that it never sets, and sends an output change only when the new value differs from that memory. valgrind reports 30 decisions on uninitialised memory in digital.cm in an 8 us bias run, from memory that ngspice's realloc gave the code model; the gate netlist below gives none. Where that memory happens to hold the word of a strong one, the first rising edge of that output never reaches the channel, so a switch stays as it was for the first frame. What the memory holds depends on what was allocated and freed before it, which is why the loss came and went between machines and runs, under either bridge.
Reproduced on purpose: with a preloaded realloc that fills new memory with the pattern 1, 0, the ff_hot sample 17 bias deck with d_cosim never opened S_az (its measure found no rising edge on az_dn); the same deck with the gates below printed the same figures with and without the preload (error 0.02199 mV, S_az opening 19.9987 us after sync).
Fix: the channel benches run the sequencer as Yosys synthesizes it, 171 simple gates and flip-flops written by logic/xspice.py as XSPICE primitives (`make logic`), whose state ngspice saves and restores with the analog time step. d_cosim and the Verilator wrapper are gone. The logic bench runs the gates in ngspice beside the RTL in Icarus under one stimulus of five frames (normal, inject, force, the spare mode, normal) and a reset pulse, and counts the microsecond samples where any output differs (logic_gates, 0; a netlist with one NAND changed to AND gives 2,253). The stability bench at tt printed 0.020296 % against 0.020297 % with d_cosim, the power bench 50.80 uW and a swing of 228.66 mV against 50.80 uW and 228.66 mV, and the 30 bias samples at ff_hot the same worst error to 0.1 uV.

## No operating point for several extracted cores in one deck

The model bench's first open-loop deck held the extracted core at eight output levels and an AC-held copy, with the follower's bias, in one netlist.
At ss_cold its operating point failed at the 400 mV level: gmin and source stepping failed, and the transient fallback ran out of time step after 12 minutes. Each copy alone converges in under a second.
Fix: one core a deck, with the output level set by `alter` between operating points and the held case made by altering a capacitor to 1 kF, and the follower in a deck of its own.

## Reset step still settling at the V_R sample

Opening S_rst leaves SUM about 13 uV under its settled bias when V_R is taken at tt. The loop's time constant is 5.7 us against the 15 us from reset to V_R, and the remaining step reaches OUT through Rj as about 1 mV over the frame, 0.4 % of the 5 pA swing.
The model's first swing missed the transistor frame by more than its share of the 1 % row until it took the bias at the V_R sample from the model bench's dark run. It now does, and the miss is -0.10 to -0.25 % at the four corners.
What is left is not fully explained: the measured loop time constant implies about 1.74 pF on SUM in closed loop against 1.48 pF from the AC run, and the signal-dependent injection of S_sh gives about -0.07 % at tt.

## The sequencer as kit cells lost the frame

This note and the next describe the power bench while it ran the sequencer as the kit's cells. That deck is now benches/power_cells.sp, run by `make power-cells` outside CI; the power bench in CI runs the XSPICE gates and takes the logic's share from Liberty.

A trial of the power bench with the sequencer synthesized by Yosys onto sky130_fd_sc_hd and simulated as the kit's transistor-level cells (about 1,300 transistors) read 51.5 uW at tt, but gave a CDS swing of -0.0003 mV where the d_cosim run gives 228.7 mV: the counter never passed cycle 1, and the channel stayed in auto-zero.
With no XSPICE device left in the deck, ngspice keeps its default trtol of 7, and it accepted a 0.4 ns step at a clock breakpoint across which a whole flip-flop switched before the clock moved. A lone dfrtp_1 shows the same fault at trtol 7 and works at 1. The d_cosim benches never met it, because ngspice sets trtol to 1 where XSPICE devices are present.
Fix: `.option trtol=1` in the deck. The rerun gave 51.39 uW (0.58 uW for the logic) and a swing of 228.95 mV, and its nine switch states matched a d_cosim run at every one of 53,001 points of a 20 ns grid, in a comparison run once and not recorded. The power bench now runs the cells with trtol 1, and prints its figure only when the cells' sync comes back after 1050 cycles and S_az and S_sh open at cycles 20, 42 and 1042, each within 0.1 us. It takes about 75 CPU-minutes, against 2.4 for the same deck with the XSPICE gates.

## False routing faults after parasitic extraction

The flow bench's first DRC check of the routed sequencer, `drt::check_drc` in the same OpenROAD session after `extract_parasitics`, reported 516 faults (298 shorts, 140 spacing, 78 minimum area), where the detailed router had ended with none. A fresh session on the final database finds none, and extraction followed by the check in one session gives the 516 again.
Fix: the check runs in a session of its own (flow/drc.tcl).

## A power-up hold too short at the slow corner

The datasheet asked for RST_N low 0.5 ms after power-up, from a time constant of the OTA's held source gate estimated near 0.1 ms, and no bench started the channel from zero supply.
A power-up bench (benches/powerup.sp: VDD, Vref and TIN ramped from zero in 10 us, RST_N held, then two frames at 5 pA) gave at tt the same first frame as a run from the operating point (228.66 mV), but at ss_cold 190.17 mV against 193.81 mV, 1.9 % low: the held gate was still settling when the first frame began.
With a 1 ms hold the first frame read 193.74 mV, with 1.5 ms and 2 ms 193.81 mV, which gives a time constant near 0.13 ms; from the operating point the first and second frames at ss_cold differ by 0.24 %, with or without the power-up.
Fix: the datasheet and the README ask for a 1.5 ms hold, and `make powerup` runs it at the four corners, with 0.5 and 1 ms at ss_cold beside it.

## The cell power bench off at a crossing

The 12 pA frame at ss, 0 C, 1.62 V with low passives runs on the power bench, which now holds the sequencer as the kit's cells. Its run of the sweeps read V_R = 2 uV on OUT, V_S = 0.535 V and 15.5 uW, where the same crossing with the sequencer in d_cosim had read V_R = 0.183 V, a 646 mV swing and 48.5 uW: the analog channel was partly off through the frame, while the cells' frame timing was right (frame_error_us 0.002).
With the cells, ngspice found the operating point by source stepping at tt (the CI run), but at this crossing, and at ss_cold, gmin stepping, true gmin stepping and source stepping all failed and the transient fallback gave the operating point; 200 gmin and source steps did not converge either, nor did nodesets on the bias lines, HOLD, the integrator output, OUT, the nine sequencer outputs or the OTA's held bias nodes.
Cause: the KLU solver, which the power bench selects for speed, at its default pivot threshold (pivrel 1e-3). Operating-point runs of the crossing deck converged by dynamic gmin stepping with ngspice's own solver (Sparse 1.3), and with KLU at pivrel 1e-2 by true gmin stepping; the logic alone, or the cells beside the XSPICE channel without driving it, converged too. The transient fallback lasts 10 us, and in that time the OTA's held references, each behind a long PMOS into 5 pF and 25 pF, do not settle: it left the tail gate at 1.121 V against the 0.896 V of its reference and the second stage's source gate at 1.427 V against 0.978 V. The starved OTA lost its auto-zero loop, CTIA ran down to 0.06 V before S_az opened, and OUT followed HOLD to the bottom of the follower's range.
Fix: the power bench sets pivrel 1e-2. Operating-point runs of its deck at tt, ss_cold, ss_hot, ff_hot and the three crossings then all converge by gmin or source stepping, on the node values that Sparse 1.3 finds (the held nodes equal to their references within 0.1 uV); a 40 us run at tt took 6 % longer than at 1e-3 with the same supply current to seven digits, where Sparse 1.3 took 39 % longer. The bench also prints no figure now unless CTIA lies within 50 mV of Vref 1 us before S_az opens and the swing within the function rows' window scaled to the photocurrent. The first form of the decision, in f6e6da4, refused the figure when the frame error was 0.1 us or more, so a frame measurement that failed, and left no value, could have let the figure through; it now prints the figure only when both tests hold, and tests/test_power_checks.py runs the deck's own decision in ngspice on set values, failed measurements among them.
The crossing's rerun (sweeps/run.sh as `make crossings` calls it, at commit f6e6da4) reads V_R = 0.18284 V, V_S = 0.82871 V, a 645.87 mV swing with 0.230 V of headroom at the OTA's top, CTIA 0.79 mV under Vref in auto-zero and 48.97 uW, near the d_cosim run's 0.183 V, 646 mV and 48.5 uW; the CI run of the same commit gives 51.387 uW at tt, as before.


## Junction noise on SUM and INM

The model bench's estimate had no junction noise, because BSIM4 in ngspice gives a junction no noise source. With the junctions of SUM and INM counted (junction_mv, each junction as 2q(I_forward + I_reverse) from an operating point), the landed core read 0.666 mV for that term and 1.935 mV in all at ff_hot on the extracted core, against the 2.0 mV limit (`signoff sim signoff/elkray.toml model --corner ff_hot` at 8cb1886).
The cause was the balancing: each NMOS switch diffusion on SUM and INM leaked about 0.13 pA at 70 C, and a PMOS diffusion drawn to give the same current back doubled the shot noise while it cancelled the mean. The eight junctions carried 940 fA gross for a few fA net.
Fix: S_sum, S_rst and S_az are NMOS alone in an isolated p-well whose body is Vref, so their diffusions on SUM and INM sit at zero bias and need no balancing; S_t2 in the test mux has its body at Vref too. S_sum and S_rst share one minimum SUM diffusion. The gross junction current at ff_hot fell to 411 fA and the term to 0.457 mV, with a dark current of -1.4 fA.
The first cut of this kept S_rst 1 um wide. With no PMOS half to take back its channel charge, it moved V_R 48 mV further above Vref at ff_hot (0.770 V against 0.722 V), which the top of the swing can ill afford at the ss, 0 C crossing. A minimum S_rst put V_R back at 0.734 V.

## Noise target

The total with every term missed the 1.6 mV design target at ff_hot. Each attempt below is the model bench at ff_hot (`signoff sim ... model --corner ff_hot --schematic`) on a copy of the schematic that holds only that change, with 194 fF from INM to ground standing for the extracted bottom plate of Caz, before the junction term. Rows that broke another figure are kept.

| Attempt | az_sample | integration | total | Other figures |
|---|---|---|---|---|
| NMOS switches at Vref, S_az 0.42 um (reference) | 1.285 mV | 1.320 mV | 1.894 mV | |
| mirror W/L 7/20 | 1.402 mV | 1.239 mV | 1.925 mV | |
| mirror W/L 5/20 | 5.32 mV | 2.08 mV | 5.80 mV | pair out of saturation at ff_hot, OTA gain 81.9 dB |
| tail current 1.5 times | 1.388 mV | 1.356 mV | 1.992 mV | |
| Caz 100 pF | 1.084 mV | 1.389 mV | 1.821 mV | C_SUM grows by the plate's 194 fF more |
| input pair W/L 160/2 | 1.202 mV | 1.055 mV | 1.637 mV | OTA gain 83.6 dB at ss_cold |
| input pair W/L 120/3 | 1.228 mV | 1.189 mV | 1.752 mV | OTA gain 87.2 dB at ss_cold |
| and S_az, S_sum 0.42/0.6 um, S_rst 0.42 um | 0.974 mV | 1.189 mV | 1.584 mV | sample_residual 0.043 mV at ss_cold |
| and S_az, S_sum L = 1 um | 0.904 mV | 1.189 mV | 1.542 mV | sample_residual 0.136 mV at ss_cold, over its 0.1 mV |
| and Caz 100 pF, S_az and S_sum back to 0.15 um | 0.923 mV | 1.252 mV | 1.606 mV | sample_residual 0.107 mV at ss_cold |
| S_az, S_sum 0.6 um, mirror two 14/14 in series | 0.940 mV | 1.047 mV | 1.441 mV | overshoot 0.85 % at ff_hot, sample_residual 0.035 mV |
| the same with two 20/20 in series | 0.966 mV | 1.010 mV | 1.424 mV | overshoot 4.9 % at ff_hot |

The pair carried the integration term with the mirror. Its headroom at ff_hot, where the bias current is twice that at ss_cold, allows the mirror no higher Vgs, so the mirror's noise could not be cut by a lower W/L; a wider pair at the same area gave the most gm1 for the least capacitance on SUM, and L = 3 um held the gain over 86 dB. The mirror's 1/f noise fell with area at the same W/L, which needs two devices in series because the kit bins L only to 20 um.
A larger Caz cut the auto-zero term but added its bottom plate's capacitance to SUM and left more of the last frame on Caz: with 100 pF, sample_residual missed its 0.1 mV at ss_cold even with short switches. The longer S_az and S_sum filter the second stage's and Rz's noise before Caz samples it, up to the point where the residual grows.
The chosen design (the last but one row) reads 1.476 mV at ff_hot on the extracted core, with junction_mv 0.457 mV. Its noise gain there is about 81, with 0.40 pF on SUM besides the detector, against 0.53 pF before.

## Memory of an overload

A frame at 120 pA, ten times full scale, left the next 5 pA frame 1.79 % above a channel held at 5 pA, at ss_cold against the 0.2 % aim (`signoff sim signoff/elkray.toml overload --corner ss_cold --schematic`, the first cut of the overload bench).
The cause was the auto-zero loop, not the held bias gates. In the overload the integrator output sat at VDD with the second stage's driver off and x2 some 0.55 V under its operating point, and SUM fell 53 mV under Vref. When the next auto-zero closed S_sum and S_az, the second stage first had to slew back out of saturation through 100 pF of Miller capacitance, and then the loop settled from a 25 mV error on INM with a time constant near 3 us. After the 20 cycles of auto-zero 56 to 86 uV were left on Caz, which the detector's Rj turns into 72 fA of dark current and 1.8 % of the swing. The held source gate differed by only 22 uV.
Fix: in a normal frame the sequencer closes S_rst again in cycles 1043 to 1048, once V_S is held. The reset loop pulls the integrator out of saturation and SUM back to Vref before auto-zero starts, so auto-zero starts from the same state after every frame. The same bench then read 0.009 %.

## Cint2 in the drawn core

The first layout with Cint2 failed LVS with its free plate shorted to Vref: the met3 risers of the S_g1 gate stood at the same x as those of S_g2 coming down from the switch strip, and the overlapping spans merged. The gate was moved right of every riser from the strip.
Magic then flagged capm.11 (KLayout capm.2b_a) twice: S_g2's row put a met3 jumper pad 1.25 um from Caz's plate, where 1.34 um is needed, and the first Cint2 stood 0.64 um from the output's met3. KLayout's version of the rule skips met3 that touches a bottom plate, so only Magic saw the second. Caz now sits 1.5 um above the strip, and Cint2 keeps 1.34 um from any met3 of another net.
A first routing put the free plate's track beside az and its bus beside out, which coupled 6.6 fF from az and 1.7 fF from the held source gate onto a node that follows the output in low gain. The bus now runs between vdd and vref, with 0.05 fF or less from either.

## CI time with both ranges

The first clean-clone CI run with the low-gain channels in the frame, INL, stability and test-mode decks and the new overload and standby benches (commit 408b237) took 57 minutes and 320 CPU-minutes, against the 30-minute aim and the 180 CPU-minute limit. Some runs outside CI shared the machine for its first ten minutes, but the decks themselves had grown most: a frame run took 22 minutes and an INL run 32, against 5 and 7 with half the channels.
Fix, in two steps. The decks with several channels or long runs solve with KLU: a frame run at tt gave the same figures to seven digits in 12.7 instead of 22 minutes on a loaded machine, and CI fell to 33 minutes and 198 CPU-minutes (commit 87d1776), still over. Most time points came from the bench clock: ngspice restarts with a tiny step at each corner of a PULSE source, some forty points for each clock edge, although the shared sequencer is the clock's only load. The frame, INL, overload, stability and standby decks now drive the sequencer from an XSPICE oscillator, whose digital edges set no analog breakpoint; their channels' clock buffers idle as before, and the standby bench runs its channel's buffer from an analog clock only from shortly before the measured frame. At tt the frame run took 139 s and the INL run 180 s, with the figures unchanged in their first five digits.

## Planted S/H fault and the low-gain noise run

In the same run the planted fault sh_pmos_gate was not caught: with the S/H PMOS on the wrong gate, the model bench's noise deck in low gain found no operating point at ss_cold, so the model bench failed instead of printing a figure that misses model_agreement. A first mend gave the operating point finer gmin and source steps as well as more iterations; at ss_cold and ss_hot that reached a different operating point of the fault-free deck, with the integrator saturated (Cint read 4.4e5 fF), and the CI run of commit 87d1776 failed the noise and model_agreement rows there. More Newton iterations alone (itl1 and itl6 at 1000) reach the right operating point at all four corners with and without the fault, and leave the fault-free Cint and follower gain of each noise run as they were.
The next run (commit 7239fea) reached the figure, but still did not count the fault as caught: with S_rst closing again after V_S, the faulty PMOS lets HOLD follow the integrator back to Vref before the V_S read, so the frame's swing turned negative and the model's error read -192 %, which meets the row's one-sided 1 % only by its sign, and signoff refuses such a figure rather than failing it. The model bench now prints the error's magnitude as swing_error_pct, which the row judges, and the signed value beside it as swing_error_signed_pct.
