# Elkray readout channel

Elkray is one readout channel of a 128x1 ultraviolet line sensor on SKY130.
It holds a photodiode at zero bias with an auto-zeroed capacitive transimpedance amplifier (CTIA), integrates the photocurrent on a 20 fF MIM capacitor for 1 ms, and samples the integrator after reset and at the end of integration for correlated double sampling (CDS) in the tester or the column ADC.
A low-threshold NMOS source follower drives the output pin.
A test mode lets a production tester measure each die's integration capacitance (Cint) and follower gain, so that output voltage can be turned into photocurrent.

- Injection efficiency of at least 98.5 % at 5 pA with a 1 pF, 1 GOhm detector
- Full scale of 12 pA in 1 ms (0.6 V at the integrator)
- Detector bias held within 1 mV of Vref after auto-zero
- 1.62 to 1.98 V supply, 0 to 70 C, about 51 uW at 1.8 V
- Test inject through a 150 MOhm pad resistor and test force from Vref

## Block diagram

```
 Vref --+----------------------------+------------------(OTA +)
        |                          S_sum                     |
 det    |   IN = SUM ---+---||------+------ Caz ---- INM --(OTA -)      OTA out = CTIA
 Iph    |               |  Cint     |                 |        |
 Cj Rj  +-- (off-chip)  +--S_rst----+                 +- S_az -+--S_sh--+-- HOLD -- follower -- OUT
                        |                                                |   C_H
 TIN ---- T-switch -----+                               Vref --- S_frc --+
 CLK, RST_N, MODE[1:0] -> sequencer -> drivers -> switch gates;  bias -> OTA, follower
```

The OTA is a two-stage Miller amplifier.
In auto-zero, S_az closes it in unity feedback and S_sum ties SUM to Vref, so Caz stores the amplifier's offset and the detector sees Vref across it.
The reset switch S_rst then clears Cint, and integration runs until the second sample.
The compensation follows the state of the channel (Cc2 in auto-zero, Cc4 in reset, Cc3 in normal integration, Cc1 alone in test-inject integration), and the OTA's two bias references are sampled in auto-zero and held through integration.

## Pins

| Pin | Kind | Range | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | 1.8 V nominal, 0 to 70 C |
| VREF | analog input | 0.70 V, 50 ohm source | reference and detector common; 0.70 to 1.30 V in test force |
| IN | analog input | 0 to 12 pA out of the pin | photodiode cathode (summing node), Cj 1 pF, Rj 1 GOhm |
| TIN | analog input | Vref - 30 mV to Vref | test pad, 150 MOhm off chip, 2 to 5 pF of pad |
| OUT | analog output | about 0.2 to 0.9 V, 5 pF | source follower |
| CLK | digital input | 1 MHz, 5 ns edges | frame clock |
| RST_N | digital input | CMOS levels | sequencer reset, active low; the channel sits in auto-zero while low |
| MODE[1:0] | digital input | CMOS levels | 00 normal, 01 test inject, 10 test force, 11 normal; read at each frame start |
| SYNC | digital output | 5 pF | high in the first cycle of each frame |

Hold RST_N low for 1.5 ms after VDD reaches its level at power-up.
The OTA's held source gate settles through its filter PMOS while RST_N is low, with a time constant near 0.13 ms at ss, 1.62 V, 0 C, the slowest corner.
In the power-up runs of `make powerup` (VDD, Vref and TIN ramped from zero in 10 us, two frames at 5 pA after the hold, doc/sweeps.md), the first frame at ss_cold reads 190.17 mV after a 0.5 ms hold, 193.74 mV after 1 ms and 193.81 mV after 1.5 ms, the swing of a first frame started from the settled operating point.

## Timing

Each phase changes on the rising CLK edge that starts its cycle; cycle 0 is the cycle in which SYNC is high.
A switch is listed by the cycles in which it is closed.

| Switch | Normal (1050 cycles) | Test inject (80 cycles) | Test force (80 cycles) |
|---|---|---|---|
| S_az, S_sum | 0 to 19, 0 to 20 | 0 to 19, 0 to 20 | whole frame |
| S_rst | 22 to 26 | 22 to 26 | open |
| S_sh | 23 to 41 (V_R), 1002 to 1041 (V_S) | 23 to 76 (tracks the ramp) | open |
| T-switch (S_t1, S_t2) | open, mid node on Vref | closed | open, mid node on Vref |
| S_frc | open | open | whole frame |

| Event | Normal | Test inject | Test force |
|---|---|---|---|
| integration | cycle 27 to 1042, 1000 us between the samples | cycle 27 to 77, 50 us | none |
| V_R held on OUT | cycles 42 to 1001 | none | none |
| V_S held on OUT | cycle 1042 to cycle 22 of the next frame | none | none |
| OUT | V_R, then V_S | integrator output while it ramps | follower of Vref |

We sample V_R at cycle 1000 and V_S at cycle 1049, as the benches do, and take V_S - V_R, which is positive for photocurrent out of IN.
A new MODE value takes effect at the next frame start. RST_N low puts the channel into auto-zero with S_t3 and S_frc closed, so every node has a DC path.

## Electrical characteristics

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high), ss_hot (1.62 V, 70 C, high) and ff_hot (1.98 V, 70 C, low).
The detector is Cj 1 pF in parallel with Rj 1 GOhm, Vref is 0.70 V through 50 ohm, OUT drives 5 pF, and the clock is 1 MHz with 5 ns edges.
A figure from the extracted core comes from benches that simulate the core as extracted from its drawn layout by Magic, with the other blocks as schematics with estimated wire loads.
Only a row marked met is met at every corner it names. The open rows and their reasons are in signoff/pending.

<!-- electrical: generated by doc/results.py, do not edit by hand -->
| Parameter | Limit | Worst (corner) | From | Status |
|---|---|---|---|---|
| Injection efficiency at 5 pA, share of the photocharge that reaches Cint (extracted core) | at least 98.5 % | 99.33 (ss_cold) | extracted core | met |
| CDS output swing of one frame at 5 pA, typical corner | 180 to 310 mV | 228.7 (tt) | extracted core | met |
| CDS output swing of one frame at 5 pA, every corner | 180 to 310 mV | 193.8 (ss_cold) | extracted core | met |
| Supply power of one channel with its sequencer, averaged over a normal frame | at most 80 uW | 51.39 (tt) | extracted core | met |
| Detector bias error after auto-zero, worst of 30 mismatch samples per corner | at most 1 mV | 0.03803 (tt sample 9) | extracted core | met |
| Detector bias error after auto-zero, stretch goal | at most 0.3 mV (stretch) | 0.03803 (tt sample 9) | extracted core | reported, gates nothing |
| Amplifier offset stored on the auto-zero capacitor (reported) | reported (stretch) | -5.017 (ff_hot, 3sigma of 30 samples) | extracted core | reported, gates nothing |
| End-point INL at 0, 3, 6, 9 and 12 pA, in percent of 0.6 V at the integrator | at most 0.3 % | 0.03437 (ss_cold) | extracted core | met |
| Cint from the test procedure against integrated charge over output step | at most 2 % | 0.883 (ff_hot) | extracted core | met |
| Follower gain from the Vref sweep against the gain on the tracked injection ramps | at most 1 % | 0.02853 (ss_hot) | extracted core | met |
| Output noise after CDS, dark, detector noiseless (.noise estimate plus sampled kT/C) | at most 2 mV | 1.817 (ff_hot) | model, parameters from block runs | met |
| Detector's own noise at the output (reported) | reported (stretch) | 5.295 (ff_hot) | model, parameters from block runs | reported, gates nothing |
| Model against the transistor channel: output swing at 5 pA | at most 1 % | -0.09669 (ss_cold) | model, parameters from block runs | met |
| Model efficiency at 78.9, 72.2 and 60.2 dB against the published 89.4, 78.7 and 41.1 % | at most 0.5 points | 0.0148 (tt) | model, published cases | met |
| Worst small-signal step overshoot of the auto-zero, reset and integrate loops | at most 10 % | 0.08094 (ss_cold) | extracted core | met |
| Bias reference from a supply ramp to 90 % of its settled current | at most 50 us | 2.606 (ss_cold) | schematic | met |
| Self-checking sequencer bench: failed checks | at most 0 | 0 (tt) | RTL in Icarus | met |
| Reset test: outputs unknown after reset | at most 0 | 0 (tt) | RTL in Icarus | met |
| Routed sequencer: DRC violations | at most 0 | 0 (tt) | routed sequencer | met |
| Worst setup or hold slack at the slow corner, 5 % derate | at least 0 ns | 1.119 (tt) | routed sequencer | met |
| Worst setup or hold slack at the fast corner, 5 % derate | at least 0 ns | 0.355 (tt) | routed sequencer | met |
| Integrator residual at the S_sh opening edge after a full-swing step on C_H, either direction | at most 0.1 mV | 0.04817 (ss_cold) | extracted core | met |
| Cint from the test procedure with a 5 pF pad on TIN | at most 2 % | 1.259 (ff_hot cpad=5p) | extracted core | met |
| Open-loop OTA gain, lowest from Vref to Vref + 0.6 V (reported against the plan's 86 dB) | at least 86 dB (stretch) | 89.04 (ss_hot) | schematic | reported, gates nothing |
| Samples, one a microsecond over five frames and a reset, where the synthesized gates that the channel benches run differ from the sequencer's RTL | at most 0 samples | 0 (tt) | RTL in Icarus | met |
| Injection efficiency at 5 pA, share of the photocharge that reaches Cint, on the extracted core alone | at least 98.5 % | 99.34 (ss_cold) | extracted core | met |

Every figure is from `signoff run` of signoff/elkray.toml and signoff/core.toml at commit 95be97b.

<!-- electrical: end -->

The power figure includes the sequencer: the power bench runs it as the kit's transistor-level sky130_fd_sc_hd cells, synthesized from the RTL by Yosys (about 1,300 transistors), and prints the figure only when the cells' frame has its sync period and its S_az and S_sh edges where the timing table puts them, CTIA sits within 50 mV of Vref in auto-zero, and the swing lies in the function rows' window. The other transient benches run the sequencer as XSPICE gates, which draw no supply current.

## Typical curves

![One frame at 5 pA](curve_frame.png)

![INL residuals](curve_inl.png)

![Test inject ramps and the Vref sweep](curve_testmode.png)

![Noise terms](curve_noise.png)

![The drawn core](core_layout.png)

`make curves` draws these from the waveforms and logs of the last `signoff run signoff/elkray.toml` in build/signoff/elkray (doc/curves.py). The core's layout picture comes from `make picture`.

## Test procedure

The tester measures the follower gain in test force and Cint in test inject, both on the die's own output pin, and then turns every CDS swing into photocurrent.

### Set-up

- A 150 MOhm resistor between the tester's TIN source and the TIN pad, its value measured, because Cint scales with it. The pad and probe card may add 2 to 5 pF.
- Vref from a source that can step from 0.70 to 1.30 V and settles within 2 us.
- OUT into the tester's sampler, 5 pF or less.
- CLK at 1 MHz; SYNC marks the frame start.

### Follower gain, test force

1. Set MODE to 10 before a frame start.
2. Hold Vref at 0.70 V for the first 12 cycles, then step it by +0.1 V every 10 cycles up to 1.30 V, midway between clock edges.
3. Sample OUT once at each level, 2.5 cycles before the next step (cycles 9.75, 19.75, ... 69.75 from the frame start).
4. The follower gain is the least-squares slope of OUT against Vref.

### Cint, test inject

1. Set MODE to 01 before a frame start, with Vref at 0.70 V.
2. Set TIN 10 mV below Vref during the frame's auto-zero (cycles 0 to 19). The T-switch carries (Vref - TIN)/150 MOhm out of SUM, and Cint integrates it from cycle 27, when S_rst opens.
3. Sample OUT 15 times, at cycles 47, 49, ... 75 from the frame start, while S_sh tracks the integrator.
4. Repeat with TIN 20 and 30 mV below Vref, one frame each.
5. Fit the ramp slope k for each step. Cint = -G / (R dk/dV_TIN), where G is the follower gain and R the pad resistor.

Fitting k against the TIN step removes the summing node's offset and any leakage into SUM, so the procedure needs no separate reading of the summing node voltage.

### Records and the command

The tester writes one CSV file a die with the columns record, level_v, time_s and out_v:

| record | level_v | time_s | out_v |
|---|---|---|---|
| force | Vref level, V | empty | OUT, V |
| inject | TIN - Vref, V | time from frame start, s | OUT, V |
| slope | TIN - Vref, V | empty | fitted k, V/s |

`python3 -m elkray.tester RECORDS.csv` prints the follower gain (`gain`) and Cint in fF (`cint_ff`).
`--resistance` gives the measured pad resistor in ohm, and `--gain` replaces the force records.
A file with too few levels, a missing column or an unreadable number is refused with a message.

### From output voltage to photocurrent

Iph = (V_S - V_R) (Cint + (Cint + Cj)/A) / (G t_int), with t_int = 1 ms.
The term in A, the OTA's open-loop gain (about 90 dB), changes the result by about 0.1 % with a 1 pF detector.
`elkray.tester.photocurrent()` evaluates it.

### Worked example

The testmode bench at tt in the clean-clone CI run of commit 95be97b drives the procedure above through the transistor channel and writes the tester's records (build/signoff/elkray/spec/testmode/tt/tester_records.csv, 52 records).
Its first lines, and the first lines of its force records, are:

```
record,level_v,time_s,out_v
inject,-0.01,4.7e-05,0.280964921
inject,-0.01,4.9e-05,0.28703681
...
force,0.699999999,,0.210117458
force,0.800003065,,0.308110951
```

`python3 -m elkray.tester tester_records.csv` prints `gain = 0.98191` and `cint_ff = 21.5338`.
The bench's own reference, the charge into the feedback against the integrator output, gives 21.372 fF, so the tester reads Cint 0.76 % high.
The power bench of the same run, one channel at tt with 5 pA and the detector and the sequencer as the kit's cells, holds V_R = 0.22653 V and V_S = 0.45548 V on OUT.
With the tester's Cint and gain, (0.45548 - 0.22653) x 21.534 fF / (0.98191 x 1 ms) gives 5.021 pA for the 5 pA source, and 5.029 pA with the term in A at 90 dB and a 1 pF detector.
The difference from 5 pA is mostly the tester's Cint error.
