* DIGITAL CLOCK
* 1 MHz with its rising edges at 0.5 us + k us, as the bench clock of the other decks, from
* an XSPICE oscillator: an analog clock's edges would set most of the time points
vclock_control clock_control 0 0
aclock clock_control dclk bench_clock
.model bench_clock d_osc(cntl_array=[-1 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
