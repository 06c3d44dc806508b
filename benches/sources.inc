* REFERENCE
vref_src vref_s 0 0.7
rref vref_s vref 50

* RESET
* RST_N rises at 5.2 us, so the first frame starts at 5.5 us
vrst rst_s 0 pwl(0 0 5.2u 0 5.205u {vdd})
rrst rst_s rst_n 1k

* MODE 00, HIGH GAIN
vmode mode_s 0 0
rmode mode_s mode 1k
vgain gain_s 0 0
rgain gain_s gain 1k

* TEST PAD
* TIN at Vref through 150 MOhm off chip, with 2 pF of pad
vtin tin_s 0 0.7
rtin tin_s tin 150meg
ctin tin 0 2p
