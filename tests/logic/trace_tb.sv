`timescale 1ns/1ps

// The sequencer's RTL under the stimulus of tests/logic/gates.sp, which runs the
// synthesized gates in ngspice. Prints one row a microsecond, half a clock period
// after the rising edge, in the column order of the ngspice trace.
module trace_tb;

    localparam time PERIOD  = 1000ns;
    localparam int  SAMPLES = 2401;    // 0 to 2400 us

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] mode = 2'b00;
    logic       sync, az_n, sum_n, rst, sh, t1, t2, t3_n, frc_n;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .mode(mode),
        .sync(sync), .az_n(az_n), .sum_n(sum_n), .rst(rst), .sh(sh),
        .t1(t1), .t2(t2), .t3_n(t3_n), .frc_n(frc_n)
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
        #2298000ns rst_n = 1'b0;    // 2300.2 us
        #2000ns    rst_n = 1'b1;    // 2302.2 us
    end

    initial begin
        #500us  mode = 2'b01;
        #600us  mode = 2'b10;       // 1100 us
        #80us   mode = 2'b11;       // 1180 us
        #320us  mode = 2'b00;       // 1500 us
    end

    // TRACE
    initial begin
        $display("time sync az_n sum_n rst sh t1 t2 t3_n frc_n");
        for (int k = 0; k < SAMPLES; k++) begin
            $display("%0d %b %b %b %b %b %b %b %b %b", k, sync, az_n, sum_n, rst, sh, t1, t2, t3_n, frc_n);
            #(PERIOD);
        end
        $finish;
    end

endmodule
