`timescale 1ns/1ps

module sequencer_tb;

    localparam time PERIOD = 1000ns;

    // MODE and GAIN codes
    localparam logic [1:0] NORMAL  = 2'b00;
    localparam logic [1:0] INJECT  = 2'b01;
    localparam logic [1:0] FORCE   = 2'b10;
    localparam logic [1:0] STANDBY = 2'b11;
    localparam logic       HIGH    = 1'b0;
    localparam logic       LOW     = 1'b1;

    localparam int WAKE_FRAMES  = 2;
    localparam int REPORT_LIMIT = 20;

    // What a frame is: one of the three running modes, standby, or one of the two wake
    // frames that follow a standby frame whatever MODE they read.
    typedef enum logic [2:0] {K_NORMAL, K_INJECT, K_FORCE, K_STANDBY, K_WAKE, K_RESET} kind_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] mode;
    logic       gain;
    logic       sync, az_n, sum_n, rst, sh, t1, t2, t3_n, frc_n, lg, hg_n, stby;

    int failures = 0;
    int checks   = 0;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .gain(gain),
        .sync(sync), .az_n(az_n), .sum_n(sum_n), .rst(rst), .sh(sh),
        .t1(t1), .t2(t2), .t3_n(t3_n), .frc_n(frc_n),
        .lg(lg), .hg_n(hg_n), .stby(stby)
    );

    always #(PERIOD / 2) clk = ~clk;

    // BENCH STATE
    // The kind of the frame that the outputs are in, set on the edge that starts it, and the
    // bench's own count of the wake frames still due and of the range the last cycle held.
    kind_t frame_kind = K_RESET;
    int    wake_left  = 0;
    bit    range_low  = 1'b0;

    function automatic string name(input kind_t kind);
        case (kind)
            K_NORMAL:  return "normal";
            K_INJECT:  return "inject";
            K_FORCE:   return "force";
            K_STANDBY: return "standby";
            K_WAKE:    return "wake";
            default:   return "reset";
        endcase
    endfunction

    function automatic string range_name(input bit low);
        if (low)
            return "low";
        return "high";
    endfunction

    function automatic void fail(input string text);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("%s", text);
    endfunction

    // SHORTED HOLDS
    // Checked on every output change, whatever the table says: S_sh with S_frc ties the
    // integrator output to Vref through HOLD, S_az with S_rst discharges Caz through
    // Cint's switch, S_t2 with S_t3 ties SUM to Vref through the T-switch, and S_g1 with
    // S_g2 ties the integrator output to Vref through Cint2's free plate.
    int shorts = 0;

    always @(sync, az_n, sum_n, rst, sh, t1, t2, t3_n, frc_n, lg, hg_n, stby) begin
        #1ps;
        if ((sh && !frc_n) || (!az_n && rst) || (t2 && !t3_n) || (lg && !hg_n)) begin
            shorts++;
            fail($sformatf("SHORT %0t: sh %b frc %b az %b rst %b t2 %b t3 %b lg %b hg %b", $time,
                           sh, !frc_n, !az_n, rst, t2, !t3_n, lg, !hg_n));
        end
    end

    // STANDBY ONLY IN STANDBY
    // The bias is off only in a standby frame: checked on every change of stby, and at
    // every sample by check below.
    always @(stby) begin
        #1ps;
        if (stby !== 1'b0 && frame_kind != K_STANDBY)
            fail($sformatf("STBY %0t: stby %b in a %s frame", $time, stby, name(frame_kind)));
    end

    // REFERENCE TIMING TABLE

    // Vectors are {sync, az, sum, rst, sh, t1, t2, t3, frc, lg, hg, stby}, 1 = closed or active.
    localparam logic [11:0] RESET_STATE = 12'b0_1100_0011_010;

    function automatic bit in_range(input int cycle, input int first, input int last);
        return cycle >= first && cycle <= last;
    endfunction

    function automatic int frame_length(input kind_t kind);
        return (kind == K_INJECT || kind == K_FORCE) ? 80 : 1050;
    endfunction

    function automatic bit resting(input kind_t kind);
        return kind == K_STANDBY || kind == K_WAKE;
    endfunction

    // low: the range of this frame (Cint2 on the integrator output), from GAIN at its start
    // in a running frame and high in standby and wake frames. change: the range differs
    // from the last cycle's, so both of Cint2's switches are open in cycle 0.
    function automatic logic [11:0] expected(input kind_t kind, input bit low, input bit change,
                                             input int cycle);
        bit start, s_az, s_sum, s_rst, s_sh, s_t1, s_t2, s_t3, s_frc, s_lg, s_hg, s_stby;

        start = cycle == 0;
        s_az  = 0; s_sum = 0; s_rst = 0; s_sh  = 0;
        s_t1  = 0; s_t2  = 0; s_t3  = 0; s_frc = 0;

        case (kind)
            K_NORMAL: begin
                s_az  = in_range(cycle, 0, 19);
                s_sum = in_range(cycle, 0, 20);
                s_rst = in_range(cycle, 22, 26) || in_range(cycle, 1043, 1048);
                s_sh  = in_range(cycle, 23, 41) || in_range(cycle, 1002, 1041);
                s_t3  = 1;
            end
            K_INJECT: begin
                s_az  = in_range(cycle, 0, 19);
                s_sum = in_range(cycle, 0, 20);
                s_rst = in_range(cycle, 22, 26);
                s_sh  = in_range(cycle, 23, 76);
                s_t1  = 1;
                s_t2  = 1;
            end
            K_FORCE: begin
                s_az  = 1;
                s_sum = 1;
                s_t3  = 1;
                s_frc = 1;
            end
            K_STANDBY, K_WAKE: begin    // the reset state
                s_az  = 1;
                s_sum = 1;
                s_t3  = 1;
                s_frc = 1;
            end
            default: $fatal(1, "no reference for a %s frame", name(kind));
        endcase

        s_lg   = low && !(change && start);
        s_hg   = !low && !(change && start);
        s_stby = kind == K_STANDBY;

        return {start, s_az, s_sum, s_rst, s_sh, s_t1, s_t2, s_t3, s_frc, s_lg, s_hg, s_stby};
    endfunction

    // COMPARISON

    task automatic check(input logic [11:0] want, input string where);
        logic [11:0] got;
        string       names [12] = '{"stby", "hg", "lg", "frc", "t3", "t2", "t1", "sh", "rst",
                                    "sum", "az", "sync"};

        got = {sync, ~az_n, ~sum_n, rst, sh, t1, t2, ~t3_n, ~frc_n, lg, ~hg_n, stby};
        checks++;
        for (int bit_index = 0; bit_index < 12; bit_index++)
            if (got[bit_index] !== want[bit_index])
                fail($sformatf("MISMATCH %0t %s: %s expected %b, got %b",
                               $time, where, names[bit_index], want[bit_index], got[bit_index]));
        if (stby !== 1'b0 && frame_kind != K_STANDBY)
            fail($sformatf("STBY %0t %s: stby %b outside standby", $time, where, stby));
    endtask

    // INPUT CHANGES
    // Changes of MODE and GAIN for the next frame to run, each on the falling edge of a
    // cycle. Those before its last cycle's must be ignored; the last one sets what the
    // next frame reads.
    int         changes = 0;
    int         change_cycle [32];
    logic [1:0] change_mode  [32];
    logic       change_gain  [32];

    task automatic at(input int cycle, input logic [1:0] new_mode, input logic new_gain);
        change_cycle[changes] = cycle;
        change_mode[changes]  = new_mode;
        change_gain[changes]  = new_gain;
        changes++;
    endtask

    // FRAME START
    // The bench's own account of what a frame must be, from MODE and GAIN at its start
    // edge: standby at MODE 11; after a standby frame, two wake frames unless MODE is 11
    // again; else the mode that MODE names. A frame that a sequence declares otherwise is
    // a bench error.
    task automatic start_frame(input kind_t kind, input logic frame_gain,
                               output bit low, output bit change);
        kind_t due;

        if (mode === STANDBY)
            due = K_STANDBY;
        else if (wake_left > 0)
            due = K_WAKE;
        else if (mode === INJECT)
            due = K_INJECT;
        else if (mode === FORCE)
            due = K_FORCE;
        else
            due = K_NORMAL;
        if (due != kind || gain !== frame_gain)
            fail($sformatf("BENCH ERROR %0t: a %s frame in gain %b declared, mode %b and gain %b give a %s frame",
                           $time, name(kind), frame_gain, mode, gain, name(due)));

        wake_left = (kind == K_STANDBY) ? WAKE_FRAMES : (kind == K_WAKE) ? wake_left - 1 : 0;
        low       = frame_gain && !resting(kind);
        change    = low != range_low;
    endtask

    // STIMULUS

    // Runs cycles first to last of a frame, applying the changes set by at(). Each cycle
    // is checked just after its rising edge and again just before the next one, so a
    // decode that reacts to the inputs inside a frame is seen.
    task automatic run_cycles(input kind_t kind, input bit low, input bit change,
                              input int first, input int last);
        string where;

        for (int cycle = first; cycle <= last; cycle++) begin
            where = $sformatf("%s %s cycle %0d", name(kind), range_name(low), cycle);

            @(posedge clk);
            frame_kind = kind;
            #10ns check(expected(kind, low, change, cycle), where);

            @(negedge clk);
            for (int k = 0; k < changes; k++)
                if (change_cycle[k] == cycle) begin
                    mode = change_mode[k];
                    gain = change_gain[k];
                end
            #(PERIOD / 2 - 10ns) check(expected(kind, low, change, cycle), where);
        end
    endtask

    // Runs cycles 0 to last of a frame of this kind, whose start edge must see GAIN at
    // frame_gain.
    task automatic run_frame(input kind_t kind, input logic frame_gain, input int last);
        bit low, change;

        start_frame(kind, frame_gain, low, change);
        run_cycles(kind, low, change, 0, last);
        range_low = low;
        changes = 0;
    endtask

    task automatic run_whole_frame(input kind_t kind, input logic frame_gain);
        run_frame(kind, frame_gain, frame_length(kind) - 1);
    endtask

    // Asserts rst_n a quarter period into cycle at_cycle of a frame, holds it for
    // hold_cycles rising edges, and releases it on a falling edge. The inputs move to
    // next_mode and next_gain while it is low, and the rising edge after the release
    // starts the frame that they give, with no wake frame.
    task automatic reset_in_frame(input kind_t kind, input logic frame_gain, input int at_cycle,
                                  input logic [1:0] next_mode, input logic next_gain,
                                  input int hold_cycles);
        bit low, change;

        start_frame(kind, frame_gain, low, change);
        run_cycles(kind, low, change, 0, at_cycle - 1);
        @(posedge clk);
        frame_kind = kind;
        #10ns check(expected(kind, low, change, at_cycle),
                    $sformatf("%s %s cycle %0d", name(kind), range_name(low), at_cycle));

        #(PERIOD / 4 - 10ns) rst_n = 1'b0;
        frame_kind = K_RESET;
        wake_left  = 0;
        range_low  = 1'b0;
        #1ns check(RESET_STATE, "reset asserted");
        mode = next_mode;
        gain = next_gain;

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
        gain  = HIGH;
        #1ns check(RESET_STATE, "reset from start");

        repeat (3) begin
            @(posedge clk);
            #10ns check(RESET_STATE, "reset from start");
        end
        @(negedge clk);
        rst_n = 1'b1;
        #(PERIOD / 2 - 10ns) check(RESET_STATE, "reset released");

        // Every ordered pair of MODE codes between frames, in the order
        // 00 00 01 00 10 00 11 01 01 10 01 11 10 10 11 11 00, with GAIN changing between
        // frames and both inputs moving inside frames, on the first and last cycles too.
        at(100, FORCE, LOW); at(300, NORMAL, HIGH); at(500, NORMAL, LOW);
        run_whole_frame(K_NORMAL, HIGH);                // 00 to 00, high to low
        at(0, STANDBY, HIGH); at(20, NORMAL, LOW); at(1049, INJECT, LOW);
        run_whole_frame(K_NORMAL, LOW);                 // 00 to 01, low to low
        at(30, STANDBY, HIGH); at(60, INJECT, LOW); at(70, NORMAL, HIGH);
        run_whole_frame(K_INJECT, LOW);                 // 01 to 00, low to high
        at(0, FORCE, HIGH);
        run_whole_frame(K_NORMAL, HIGH);                // 00 to 10
        at(10, INJECT, LOW); at(40, NORMAL, LOW);
        run_whole_frame(K_FORCE, HIGH);                 // 10 to 00, high to low
        at(1040, STANDBY, HIGH); at(1045, STANDBY, LOW);
        run_whole_frame(K_NORMAL, LOW);                 // 00 to 11 in low gain
        at(100, NORMAL, HIGH); at(200, STANDBY, LOW); at(600, INJECT, HIGH);
        run_whole_frame(K_STANDBY, LOW);                // 11 to 01: GAIN is ignored in standby
        at(500, STANDBY, LOW); at(501, INJECT, HIGH); at(1049, INJECT, LOW);
        run_whole_frame(K_WAKE, HIGH);                  // reads 01, runs the whole frame
        at(40, FORCE, HIGH); at(79, STANDBY, HIGH); at(1049, INJECT, LOW);
        run_whole_frame(K_WAKE, LOW);                   // reads 01 in low gain, still the reset state
        at(5, INJECT, HIGH);
        run_whole_frame(K_INJECT, LOW);                 // 01 to 01, low to high
        at(79, FORCE, LOW);
        run_whole_frame(K_INJECT, HIGH);                // 01 to 10, high to low
        at(60, INJECT, LOW);
        run_whole_frame(K_FORCE, LOW);                  // 10 to 01
        at(50, STANDBY, HIGH);
        run_whole_frame(K_INJECT, LOW);                 // 01 to 11
        at(1049, FORCE, LOW);
        run_whole_frame(K_STANDBY, HIGH);               // 11 to 10
        at(80, FORCE, HIGH); at(81, FORCE, LOW);
        run_whole_frame(K_WAKE, LOW);                   // reads 10, runs the whole frame
        at(0, FORCE, HIGH);
        run_whole_frame(K_WAKE, LOW);
        run_whole_frame(K_FORCE, HIGH);                 // 10 to 10
        at(79, STANDBY, LOW);
        run_whole_frame(K_FORCE, HIGH);                 // 10 to 11
        at(500, STANDBY, HIGH);
        run_whole_frame(K_STANDBY, LOW);                // 11 to 11
        at(300, NORMAL, LOW); at(400, STANDBY, HIGH); at(1049, NORMAL, LOW);
        run_whole_frame(K_STANDBY, HIGH);               // 11 to 00
        at(1049, NORMAL, LOW);
        run_whole_frame(K_WAKE, LOW);
        run_whole_frame(K_WAKE, LOW);
        at(1049, STANDBY, LOW);
        run_whole_frame(K_NORMAL, LOW);                 // the first frame after waking, low gain

        // MODE 11 at either wake frame's start: standby again, and its own wake frames after
        at(1049, NORMAL, HIGH);
        run_whole_frame(K_STANDBY, LOW);
        at(1049, STANDBY, HIGH);
        run_whole_frame(K_WAKE, HIGH);                  // the first wake frame reads 11
        at(1049, INJECT, LOW);
        run_whole_frame(K_STANDBY, HIGH);
        run_whole_frame(K_WAKE, LOW);
        at(1049, STANDBY, LOW);
        run_whole_frame(K_WAKE, LOW);                   // the second wake frame reads 11
        at(0, NORMAL, HIGH);
        run_whole_frame(K_STANDBY, LOW);
        run_whole_frame(K_WAKE, HIGH);
        run_whole_frame(K_WAKE, HIGH);
        run_whole_frame(K_NORMAL, HIGH);

        // resets inside frames, in both gains
        at(0, NORMAL, LOW);
        run_whole_frame(K_NORMAL, HIGH);
        reset_in_frame(K_NORMAL, LOW, 500, INJECT, LOW, 3);
        reset_in_frame(K_INJECT, LOW, 24, FORCE, HIGH, 1);
        reset_in_frame(K_FORCE, HIGH, 40, NORMAL, HIGH, 2);
        reset_in_frame(K_NORMAL, HIGH, 0, NORMAL, LOW, 1);
        reset_in_frame(K_NORMAL, LOW, 1040, STANDBY, HIGH, 2);

        // resets in standby and wake frames: the frame after the release is the one that
        // MODE gives, with no wake frame
        reset_in_frame(K_STANDBY, HIGH, 300, NORMAL, LOW, 2);
        at(1049, STANDBY, LOW);
        run_whole_frame(K_NORMAL, LOW);
        reset_in_frame(K_STANDBY, LOW, 0, STANDBY, LOW, 1);
        at(1049, NORMAL, HIGH);
        run_whole_frame(K_STANDBY, LOW);
        run_whole_frame(K_WAKE, HIGH);
        reset_in_frame(K_WAKE, HIGH, 700, STANDBY, HIGH, 2);    // in the second wake frame
        at(1049, FORCE, LOW);
        run_whole_frame(K_STANDBY, HIGH);
        reset_in_frame(K_WAKE, LOW, 10, INJECT, LOW, 1);        // in the first

        // back to back frames after the last reset
        at(79, NORMAL, LOW);
        run_whole_frame(K_INJECT, LOW);
        at(0, NORMAL, HIGH);
        run_whole_frame(K_NORMAL, LOW);
        run_whole_frame(K_NORMAL, HIGH);
        run_frame(K_NORMAL, HIGH, 2);

        $display("failures = %0d", failures);
        $finish;
    end

    // A hung sequence must end without a result line.
    initial begin
        #80ms;
        $fatal(1, "sequence did not finish after %0d checks", checks);
    end

endmodule
