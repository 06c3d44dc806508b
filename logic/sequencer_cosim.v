// The sequencer as ngspice's d_cosim sees it: one input and one output vector,
// because the Verilator bridge (vlnggen) orders the ports of a wider interface
// its own way. Bit 3 of the input and bit 8 of the output are the first nodes
// of the d_cosim instance in circuits/channel.spice.
`timescale 1ns/1ps

module sequencer_cosim (
    input  wire [3:0] in,    // clk, rst_n, mode[1], mode[0]
    output wire [8:0] out    // sync, az_n, sum_n, rst, sh, t1, t2, t3_n, frc_n
);

    sequencer u_sequencer (
        .clk   (in[3]),
        .rst_n (in[2]),
        .mode  (in[1:0]),
        .sync  (out[8]),
        .az_n  (out[7]),
        .sum_n (out[6]),
        .rst   (out[5]),
        .sh    (out[4]),
        .t1    (out[3]),
        .t2    (out[2]),
        .t3_n  (out[1]),
        .frc_n (out[0])
    );

endmodule
