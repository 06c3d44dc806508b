`timescale 1ns/1ps

module sequencer_tb;

    localparam time PERIOD = 1000ns;

    localparam logic [1:0] NORMAL = 2'b00;
    localparam logic [1:0] INJECT = 2'b01;
    localparam logic [1:0] FORCE  = 2'b10;
    localparam logic [1:0] SPARE  = 2'b11;

    localparam int REPORT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] mode;
    logic       sync, az_n, sum_n, rst, sh, t1, t2, t3_n, frc_n;

    int failures = 0;
    int checks   = 0;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .mode(mode),
        .sync(sync), .az_n(az_n), .sum_n(sum_n), .rst(rst), .sh(sh),
        .t1(t1), .t2(t2), .t3_n(t3_n), .frc_n(frc_n)
    );

    always #(PERIOD / 2) clk = ~clk;

    // SHORTED HOLDS
    // Checked on every output change, whatever the table says: S_sh with S_frc ties the
    // integrator output to Vref through HOLD, S_az with S_rst discharges Caz through
    // Cint's switch, and S_t2 with S_t3 ties SUM to Vref through the T-switch.
    int shorts = 0;

    always @(sync, az_n, sum_n, rst, sh, t1, t2, t3_n, frc_n) begin
        #1ps;
        if ((sh && !frc_n) || (!az_n && rst) || (t2 && !t3_n)) begin
            shorts++;
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("SHORT %0t: sh %b frc %b az %b rst %b t2 %b t3 %b", $time,
                         sh, !frc_n, !az_n, rst, t2, !t3_n);
        end
    end

    // REFERENCE TIMING TABLE

    // Vectors are {sync, az, sum, rst, sh, t1, t2, t3, frc}, 1 = closed.
    localparam logic [8:0] RESET_STATE = 9'b0_1100_0011;

    function automatic bit in_range(input int cycle, input int first, input int last);
        return cycle >= first && cycle <= last;
    endfunction

    function automatic int frame_length(input logic [1:0] frame_mode);
        return (frame_mode == NORMAL || frame_mode == SPARE) ? 1050 : 80;
    endfunction

    function automatic logic [8:0] expected(input logic [1:0] frame_mode, input int cycle);
        bit start, s_az, s_sum, s_rst, s_sh, s_t1, s_t2, s_t3, s_frc;

        start = cycle == 0;
        s_az  = 0; s_sum = 0; s_rst = 0; s_sh  = 0;
        s_t1  = 0; s_t2  = 0; s_t3  = 0; s_frc = 0;

        case (frame_mode)
            NORMAL, SPARE: begin
                s_az  = in_range(cycle, 0, 19);
                s_sum = in_range(cycle, 0, 20);
                s_rst = in_range(cycle, 22, 26);
                s_sh  = in_range(cycle, 23, 41) || in_range(cycle, 1002, 1041);
                s_t3  = 1;
            end
            INJECT: begin
                s_az  = in_range(cycle, 0, 19);
                s_sum = in_range(cycle, 0, 20);
                s_rst = in_range(cycle, 22, 26);
                s_sh  = in_range(cycle, 23, 76);
                s_t1  = 1;
                s_t2  = 1;
            end
            FORCE: begin
                s_az  = 1;
                s_sum = 1;
                s_t3  = 1;
                s_frc = 1;
            end
            default: $fatal(1, "no reference for mode %b", frame_mode);
        endcase

        return {start, s_az, s_sum, s_rst, s_sh, s_t1, s_t2, s_t3, s_frc};
    endfunction

    // COMPARISON

    task automatic check(input logic [8:0] want, input string where);
        logic [8:0] got;
        string      names [9] = '{"frc", "t3", "t2", "t1", "sh", "rst", "sum", "az", "sync"};

        got = {sync, ~az_n, ~sum_n, rst, sh, t1, t2, ~t3_n, ~frc_n};
        checks++;
        for (int bit_index = 0; bit_index < 9; bit_index++) begin
            if (got[bit_index] !== want[bit_index]) begin
                failures++;
                if (failures <= REPORT_LIMIT)
                    $display("MISMATCH %0t %s: %s expected %b, got %b",
                             $time, where, names[bit_index], want[bit_index], got[bit_index]);
            end
        end
    endtask

    // STIMULUS

    // Runs cycles 0 to last of a frame whose start edge must see frame_mode.
    // The mode input moves to stray_mode at stray_at and to next_mode at
    // change_at, both on falling edges. Each cycle is checked just after its
    // rising edge and again just before the next one, so a decode that reacts
    // to the mode input inside a frame is seen.
    task automatic run_frame(input logic [1:0] frame_mode, input int last,
                             input logic [1:0] next_mode, input int change_at,
                             input logic [1:0] stray_mode = NORMAL, input int stray_at = -1);
        string where;

        if (mode !== frame_mode) begin
            failures++;
            $display("BENCH ERROR %0t: frame of mode %b starts with mode input %b",
                     $time, frame_mode, mode);
        end

        for (int cycle = 0; cycle <= last; cycle++) begin
            where = $sformatf("mode %b cycle %0d", frame_mode, cycle);

            @(posedge clk);
            #10ns check(expected(frame_mode, cycle), where);

            @(negedge clk);
            if (cycle == stray_at)
                mode = stray_mode;
            if (cycle == change_at)
                mode = next_mode;
            #(PERIOD / 2 - 10ns) check(expected(frame_mode, cycle), where);
        end
    endtask

    task automatic run_whole_frame(input logic [1:0] frame_mode,
                                   input logic [1:0] next_mode, input int change_at,
                                   input logic [1:0] stray_mode = NORMAL, input int stray_at = -1);
        run_frame(frame_mode, frame_length(frame_mode) - 1, next_mode, change_at,
                  stray_mode, stray_at);
    endtask

    // Asserts rst_n a quarter period into cycle at_cycle of a frame, holds it
    // for hold_cycles rising edges, and releases it on a falling edge. The
    // rising edge after the release starts a frame in mode next_mode.
    task automatic reset_in_frame(input logic [1:0] frame_mode, input int at_cycle,
                                  input logic [1:0] next_mode, input int hold_cycles);
        string where;

        where = $sformatf("mode %b cycle %0d", frame_mode, at_cycle);
        if (at_cycle > 0)
            run_frame(frame_mode, at_cycle - 1, frame_mode, -1);
        @(posedge clk);
        #10ns check(expected(frame_mode, at_cycle), where);

        #(PERIOD / 4 - 10ns) rst_n = 1'b0;
        #1ns check(RESET_STATE, "reset asserted");
        mode = next_mode;

        repeat (hold_cycles) begin
            @(posedge clk);
            #10ns check(RESET_STATE, "reset held");
        end

        @(negedge clk);
        rst_n = 1'b1;
        #(PERIOD / 2 - 10ns) check(RESET_STATE, "reset released");
    endtask

    // SEQUENCE

    initial begin
        $timeformat(-6, 3, " us", 0);
        rst_n = 1'b0;
        mode  = NORMAL;
        #1ns check(RESET_STATE, "reset from start");

        repeat (3) begin
            @(posedge clk);
            #10ns check(RESET_STATE, "reset from start");
        end
        @(negedge clk);
        rst_n = 1'b1;
        #(PERIOD / 2 - 10ns) check(RESET_STATE, "reset released");

        // mode changes inside frames, including the first and last cycles
        run_whole_frame(NORMAL, INJECT, 500, FORCE, 100);
        run_whole_frame(INJECT, INJECT, 60, NORMAL, 30);
        run_whole_frame(INJECT, FORCE, 79);
        run_whole_frame(FORCE, NORMAL, 0);
        run_whole_frame(NORMAL, FORCE, 1049);
        run_whole_frame(FORCE, FORCE, 70, INJECT, 40);
        run_whole_frame(FORCE, INJECT, 10);
        run_whole_frame(INJECT, NORMAL, 5);
        run_whole_frame(NORMAL, SPARE, 1045, INJECT, 1040);
        run_whole_frame(SPARE, NORMAL, 600);

        // resets inside frames
        reset_in_frame(NORMAL, 500, INJECT, 3);
        reset_in_frame(INJECT, 24, FORCE, 1);
        reset_in_frame(FORCE, 40, NORMAL, 2);
        reset_in_frame(NORMAL, 0, NORMAL, 1);
        reset_in_frame(NORMAL, 1040, INJECT, 2);

        // back to back frames after the last reset
        run_whole_frame(INJECT, NORMAL, 79);
        run_whole_frame(NORMAL, NORMAL, 0);
        run_whole_frame(NORMAL, NORMAL, -1);
        run_frame(NORMAL, 2, NORMAL, -1);

        $display("failures = %0d", failures);
        $finish;
    end

    // A hung sequence must end without a result line.
    initial begin
        #20ms;
        $fatal(1, "sequence did not finish after %0d checks", checks);
    end

endmodule
