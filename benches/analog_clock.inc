* CLOCK
* 1 MHz with 5 ns edges, for a channel's own clock buffer or an analog sequencer input
vclk clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_s clk 1k
