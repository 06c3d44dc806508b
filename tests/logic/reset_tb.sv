`timescale 1ns/1ps

module reset_tb;

    localparam time PERIOD = 1000ns;

    localparam logic [1:0] NORMAL = 2'b00;
    localparam logic [1:0] INJECT = 2'b01;
    localparam logic [1:0] FORCE  = 2'b10;
    localparam logic [1:0] STANDBY = 2'b11;

    localparam int REPORT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] mode;
    logic       gain;
    logic       sync, az_n, sum_n, rst, sh, t1, t2, t3_n, frc_n, lg, hg_n, stby;

    int unknown_outputs   = 0;
    int reset_word_errors = 0;
    int checks            = 0;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .gain(gain),
        .sync(sync), .az_n(az_n), .sum_n(sum_n), .rst(rst), .sh(sh),
        .t1(t1), .t2(t2), .t3_n(t3_n), .frc_n(frc_n),
        .lg(lg), .hg_n(hg_n), .stby(stby)
    );

    always #(PERIOD / 2) clk = ~clk;

    // CHECK
    // Every output must be known, and while rst_n is low every output must be at the
    // reset word: all zero, which is the auto-zero state with S_t3, S_frc and S_g2 closed
    // and the bias on.

    task automatic check_known(input string where);
        logic [11:0] outputs;
        string       names [12] = '{"stby", "hg_n", "lg", "frc_n", "t3_n", "t2", "t1", "sh", "rst",
                                    "sum_n", "az_n", "sync"};

        outputs = {sync, az_n, sum_n, rst, sh, t1, t2, t3_n, frc_n, lg, hg_n, stby};
        checks++;
        for (int bit_index = 0; bit_index < 12; bit_index++) begin
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                unknown_outputs++;
                if (unknown_outputs <= REPORT_LIMIT)
                    $display("UNKNOWN %0t %s: %s is %b",
                             $time, where, names[bit_index], outputs[bit_index]);
            end else if (rst_n === 1'b0 && outputs[bit_index] !== 1'b0) begin
                reset_word_errors++;
                if (reset_word_errors <= REPORT_LIMIT)
                    $display("NOT RESET %0t %s: %s is %b",
                             $time, where, names[bit_index], outputs[bit_index]);
            end
        end
    endtask

    task automatic run_cycles(input int count, input string where);
        repeat (count) begin
            @(posedge clk);
            #10ns check_known(where);
            @(negedge clk);
            #(PERIOD / 2 - 10ns) check_known(where);
        end
    endtask

    // Asserts rst_n in the low half of a clock cycle where the output away must be high
    // and holds it for two rising edges.
    task automatic pulse_reset(input logic away, input string where);
        if (away !== 1'b1)
            $fatal(1, "bench error at %0t: %s, but the output to be reset is %b", $time, where, away);
        rst_n = 1'b0;
        #5ns check_known(where);
        run_cycles(2, where);
        rst_n = 1'b1;
    endtask

    // SEQUENCE

    // The mode and gain inputs are unknown until reset has been held for two
    // cycles, and the first check comes before any clock edge, so only the
    // asynchronous reset can have set the outputs. Two more resets come in a
    // low-gain frame, where lg and hg_n have left the reset word, and in
    // standby, where stby has.
    initial begin
        $timeformat(-6, 3, " us", 0);
        rst_n = 1'b0;
        mode  = 2'bxx;
        gain  = 1'bx;
        #10ns check_known("reset before first clock");

        run_cycles(2, "reset with unknown mode and gain");
        mode = NORMAL;
        gain = 1'b0;
        run_cycles(2, "reset");
        rst_n = 1'b1;

        run_cycles(1100, "normal");
        mode = INJECT;
        gain = 1'b1;
        run_cycles(1200, "normal to inject, low gain");
        mode = FORCE;
        run_cycles(200, "inject to force");
        mode = STANDBY;
        run_cycles(1200, "force to standby");
        mode = NORMAL;
        run_cycles(4500, "standby to normal");
        pulse_reset(lg, "reset in low gain");
        mode = STANDBY;
        run_cycles(1200, "normal to standby");
        pulse_reset(stby, "reset in standby");
        mode = NORMAL;
        run_cycles(1100, "reset to normal");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_word_errors = %0d", reset_word_errors);
        $finish;
    end

    initial begin
        #30ms;
        $fatal(1, "sequence did not finish after %0d checks", checks);
    end

endmodule
