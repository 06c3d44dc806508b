# Elkray

Elkray is one readout channel of a 128x1 ultraviolet line sensor on SKY130 (sky130A).
A capacitive transimpedance amplifier (CTIA) with input offset storage holds the photodiode at zero bias and integrates its current on a 20 fF MIM capacitor for 1 ms.
A sample-and-hold takes the integrator output after reset and at the end of integration, a low-threshold NMOS source follower drives the output pin, and the tester forms the correlated double sample.
A test mode injects a known current through the TIN pad and forces the follower input from Vref, so a production tester can measure each die's integration capacitance and follower gain.
The headline figure is an injection efficiency of at least 98.5 % at 5 pA.

```
 Vref --+----------------------------+------------------(OTA +)
        |                          S_sum                     |
 det    |   IN = SUM ---+---||------+------ Caz ---- INM --(OTA -)      OTA out = CTIA
 Iph    |               |  Cint     |                 |        |
 Cj Rj  +-- (off-chip)  +--S_rst----+                 +- S_az -+--S_sh--+-- HOLD -- follower -- OUT
                        |                                                |   C_H
 TIN ---- T-switch -----+                               Vref --- S_frc --+
 CLK, RST_N, MODE[1:0] -> sequencer (SystemVerilog) -> drivers -> switch gates;  bias -> OTA, follower
```

## Results

Figures from the CI run of commit fc74ea8 (`.ci/run` in a fresh clone with an empty HOME, 2026-12-24, 27 minutes), which ended SIGNOFF OPEN. The run of commit 910a07d gave the same figures.
Every figure is from the schematic (no layout is drawn yet), at the four corners tt, ss_cold, ss_hot and ff_hot unless a corner is named.

| Row | Limit | Worst | Where | Range over corners |
|---|---|---|---|---|
| Injection efficiency at 5 pA | at least 98.5 % | 99.70 % | ff_hot | 99.70 to 99.87 % |
| CDS swing at 5 pA, typical | 180 to 310 mV | 239.6 mV | tt | |
| CDS swing at 5 pA, every corner | 180 to 310 mV | 200.5 mV | ss_cold | 200.5 to 289.0 mV |
| Power at 1.8 V, 27 C (analog channel and drivers, sequencer not included) | at most 80 uW | 50.8 uW | tt | |
| Detector bias error after auto-zero, 30 mismatch samples a corner | at most 1.0 mV (stretch 0.3 mV) | 0.024 mV | ff_hot | |
| Offset stored on Caz, 3 sigma (reported) | | 3.7 mV | tt | |
| INL, 0 to 12 pA | at most 0.3 % | 0.046 % | ss_cold | 0.037 to 0.046 % |
| Cint recovered by the test procedure | within 2 % | 1.81 % | ff_hot | 1.08 to 1.81 % |
| Follower gain recovered from the Vref sweep | within 1 % | 0.11 % | ss_cold | 0.03 to 0.11 % |
| Loop overshoot, auto-zero, reset and integration | at most 10 % | 0.97 % | ss_hot | 0.17 to 0.97 % |
| Bias start-up, 10 us and 10 ms supply ramps | at most 50 us | 2.6 us | ss_cold | 0.05 to 2.6 us |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | |
| Output noise, model agreement, published cases, routed sequencer | | not built yet | | listed in signoff/pending |

Headroom from the frame (5 pA) and INL (12 pA) benches of the same run, at the two corners that bound it:

| Node | tt | ss_cold | Limit |
|---|---|---|---|
| OTA input common mode (Vref) | 0.70 V | 0.70 V | about 0.80 V at ss_cold |
| Voltage across the OTA tail source | 0.57 V | 0.29 V | saturated above about 0.15 V |
| OTA output at 12 pA, top of swing | 1.31 V | 1.22 V | VDD - 0.25 V (1.37 V at ss_cold) |
| Follower output, bottom of swing | 0.22 V | 0.19 V | sink saturated above about 0.12 V |

![One frame at 5 pA, tt](doc/frame_tt.png)

## Pins

| Pin | Kind | Use |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) |
| VREF | analog input | reference and detector common, 0.70 V |
| IN | analog input | photodiode cathode (summing node) |
| TIN | analog input | test pad, 150 MOhm off chip |
| OUT | analog output | source follower, up to 5 pF |
| CLK | digital input | 1 MHz |
| RST_N | digital input | sequencer reset, active low |
| MODE[1:0] | digital input | 00 normal, 01 test inject, 10 test force (11 runs a normal frame), read at each frame start |
| SYNC | digital output | high in the first cycle of each frame |

## Blocks

| Cell | File | Contents |
|---|---|---|
| core | circuits/core.spice | two-stage Miller OTA (ota.spice), auto-zero (autozero.spice), reset TG (reset.spice), Cint |
| cds | circuits/cds.spice | S_sh TG and the 1 pF hold capacitor |
| follower | circuits/follower.spice | nfet_01v8_lvt in deep n-well with its body on its source, NMOS sink |
| testmux | circuits/testmux.spice | T-switch from TIN to SUM, S_frc from Vref to HOLD |
| bias | circuits/bias.spice | beta multiplier on res_high_po with a static start-up branch |
| drivers | circuits/drivers.spice | clock input buffer, skew-matched gate pairs for every switch, SYNC driver |

The top level, circuits/channel.spice, joins these blocks with the sequencer (logic/sequencer.sv), which runs inside every transient bench through ngspice's d_cosim on Icarus.
The sizing tables in sizing/ are generated by sizing/tables.py (`make sizing`).
The tester's extraction code is elkray/tester.py, and `python3 -m elkray.tester FILE.csv` prints the follower gain and Cint from a file of tester records.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice 45, Icarus Verilog 13 and Python 3.11 with NumPy.
`signoff run signoff/elkray.toml` runs every bench at the four corners of the specification and judges each row.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the open list in signoff/pending, which CI prints.

## Getting started

```
make frame    # one frame at the typical corner, plotted to doc/frame_tt.png
make test     # the tester code's tests
```

`make frame` builds the sequencer, runs the frame bench through `signoff sim` and plots OUT and the integrator output with matplotlib in a virtual environment under build/.
CI (`.ci/run`) builds everything, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs `make test`.
