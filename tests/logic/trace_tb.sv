`timescale 1ns/1ps

// The sequencer's RTL under the stimulus of tests/logic/gates.sp, which runs the
// synthesized gates in ngspice. Prints one row a microsecond, half a clock period
// after the rising edge, in the column order of the ngspice trace.
module trace_tb;

    localparam time PERIOD  = 1000ns;
    localparam int  SAMPLES = 4601;    // 0 to 4600 us

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] mode = 2'b00;
    logic       gain = 1'b0;
    logic       sync, az_n, sum_n, rst, sh, t1, t2, t3_n, frc_n, lg, hg_n, stby;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .gain(gain),
        .sync(sync), .az_n(az_n), .sum_n(sum_n), .rst(rst), .sh(sh),
        .t1(t1), .t2(t2), .t3_n(t3_n), .frc_n(frc_n),
        .lg(lg), .hg_n(hg_n), .stby(stby)
    );

    // STIMULUS, as in tests/logic/gates.sp
    initial begin
        #500ns;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial begin
        #2200ns    rst_n = 1'b1;
        #4498000ns rst_n = 1'b0;    // 4500.2 us
        #2000ns    rst_n = 1'b1;    // 4502.2 us
    end

    initial begin
        #500us  mode = 2'b01;
        #600us  mode = 2'b10;       // 1100 us
        #80us   mode = 2'b11;       // 1180 us
        #320us  mode = 2'b00;       // 1500 us
    end

    initial begin
        #400us  gain = 1'b1;
        #4000us gain = 1'b0;        // 4400 us
    end

    // TRACE
    initial begin
        $display("time sync az_n sum_n rst sh t1 t2 t3_n frc_n lg hg_n stby");
        for (int k = 0; k < SAMPLES; k++) begin
            $display("%0d %b %b %b %b %b %b %b %b %b %b %b %b", k, sync, az_n, sum_n, rst, sh, t1, t2, t3_n,
                     frc_n, lg, hg_n, stby);
            #(PERIOD);
        end
        $finish;
    end

endmodule
