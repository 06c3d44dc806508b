`timescale 1ns/1ps

module reset_tb;

    localparam time PERIOD = 1000ns;

    localparam logic [1:0] NORMAL = 2'b00;
    localparam logic [1:0] INJECT = 2'b01;
    localparam logic [1:0] FORCE  = 2'b10;

    localparam int REPORT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] mode;
    logic       sync, az_n, sum_n, rst, sh, t1, t2, t3_n, frc_n;

    int unknown_outputs = 0;
    int checks          = 0;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .mode(mode),
        .sync(sync), .az_n(az_n), .sum_n(sum_n), .rst(rst), .sh(sh),
        .t1(t1), .t2(t2), .t3_n(t3_n), .frc_n(frc_n)
    );

    always #(PERIOD / 2) clk = ~clk;

    // CHECK

    task automatic check_known(input string where);
        logic [8:0] outputs;
        string      names [9] = '{"frc", "t3", "t2", "t1", "sh", "rst", "sum", "az", "sync"};

        outputs = {sync, az_n, sum_n, rst, sh, t1, t2, t3_n, frc_n};
        checks++;
        for (int bit_index = 0; bit_index < 9; bit_index++) begin
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                unknown_outputs++;
                if (unknown_outputs <= REPORT_LIMIT)
                    $display("UNKNOWN %0t %s: %s is %b",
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

    // SEQUENCE

    // The mode input is unknown until reset has been held for two cycles,
    // and the first check comes before any clock edge, so only the
    // asynchronous reset can have set the outputs.
    initial begin
        $timeformat(-6, 3, " us", 0);
        rst_n = 1'b0;
        mode  = 2'bxx;
        #10ns check_known("reset before first clock");

        run_cycles(2, "reset with unknown mode");
        mode = NORMAL;
        run_cycles(2, "reset");
        rst_n = 1'b1;

        run_cycles(1100, "normal");
        mode = INJECT;
        run_cycles(1200, "normal to inject");
        mode = FORCE;
        run_cycles(200, "inject to force");
        mode = NORMAL;
        run_cycles(1100, "force to normal");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #20ms;
        $fatal(1, "sequence did not finish after %0d checks", checks);
    end

endmodule
