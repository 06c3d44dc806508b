`timescale 1ns/1ps

// The synthesized sequencer in the kit's cell models under the power bench's stimulus,
// dumping its nets over one frame for the Liberty power estimate.
module activity_tb;

    localparam time PERIOD = 1000ns;
    localparam int  FRAME  = 1050;    // cycles of a normal or standby frame

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] mode = 2'b00;
    logic       gain = 1'b0;
    wire        sync, az_n, sum_n, rst, sh, t1, t2, t3_n, frc_n, lg, hg_n, stby;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .gain(gain),
        .sync(sync), .az_n(az_n), .sum_n(sum_n), .rst(rst), .sh(sh),
        .t1(t1), .t2(t2), .t3_n(t3_n), .frc_n(frc_n),
        .lg(lg), .hg_n(hg_n), .stby(stby)
    );

    // STIMULUS, as in benches/power.sp
    // MODE holds the value of +mode=N from the start (00 without it), so with +mode=3 the
    // first frame after the reset release is a standby frame, and so is every frame after it.
    int mode_value;

    initial
        if ($value$plusargs("mode=%d", mode_value))
            mode = mode_value[1:0];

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
    // The dump starts a quarter period after the first SYNC edge, in the clock's high
    // half, and lasts exactly one frame, so no clock edge or its ripple sits on either
    // end of the window. The frame repeats, so this is the activity of the deck's own
    // window from that edge. stby is sampled once a cycle in the window.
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
