`timescale 1ns/1ps

// The synthesized sequencer in the kit's cell models in standby, dumping its nets over one
// standby frame for the Liberty estimate of the standby current (elkray/bench_standby.py).
// MODE is 11 from the start, so the first frame after the reset release is a standby frame,
// and so is every frame after it.
module standby_activity_tb;

    localparam time PERIOD = 1000ns;
    localparam int  FRAME  = 1050;    // cycles of a standby frame

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] mode = 2'b11;
    logic       gain = 1'b0;
    wire        sync, az_n, sum_n, rst, sh, t1, t2, t3_n, frc_n, lg, hg_n, stby;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .gain(gain),
        .sync(sync), .az_n(az_n), .sum_n(sum_n), .rst(rst), .sh(sh),
        .t1(t1), .t2(t2), .t3_n(t3_n), .frc_n(frc_n),
        .lg(lg), .hg_n(hg_n), .stby(stby)
    );

    // STIMULUS, as in benches/sources.inc: rising clock edges at 0.5 us + k us, RST_N
    // released at 5.2 us, so the first frame starts at 5.5 us
    initial begin
        #500ns;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial #5200ns rst_n = 1'b1;

    // FRAME WINDOW
    // The dump starts a quarter period after the first SYNC edge, in the clock's high half,
    // and lasts exactly one frame, so no clock edge or its ripple sits on either end of the
    // window. The next frame is a standby frame too, so this is the activity of one whole
    // standby frame from its SYNC edge. stby is sampled once a cycle in the window, and
    // each sample must find it high.
    time first_sync, second_sync;
    int  standby_cycles = 0;

    initial begin
        @(posedge sync) first_sync = $time;
        #(PERIOD / 4);
        $dumpfile("activity.vcd");
        // two levels, so that each cell's own ports are dumped, which OpenSTA reads as pins
        $dumpvars(2, dut);
        repeat (FRAME) begin
            if (stby === 1'b1)
                standby_cycles++;
            #(PERIOD);
        end
        $dumpflush;
        $display("window_start_ns = %0d", first_sync + PERIOD / 4);
        $display("window_ns = %0d", FRAME * PERIOD);
        if (second_sync > first_sync)
            $display("sync_period_ns = %0d", second_sync - first_sync);
        else
            $display("sync_period_ns = none");
        $display("standby_cycles = %0d", standby_cycles);
        $finish;
    end

    initial begin
        @(posedge sync);
        @(posedge sync) second_sync = $time;
    end

endmodule
