// Frame sequencer for the channel switches, one phase per clock cycle.
`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    output logic       sync,
    output logic       az,
    output logic       sum,
    output logic       rst,
    output logic       sh,
    output logic       t1,
    output logic       t2,
    output logic       t3,
    output logic       frc
);

    localparam logic [1:0] MODE_INJECT = 2'b01;
    localparam logic [1:0] MODE_FORCE  = 2'b10;

    localparam logic [10:0] LAST_NORMAL = 11'd1049;
    localparam logic [10:0] LAST_TEST   = 11'd79;

    logic        running;
    logic [10:0] cycle;
    logic [1:0]  frame_mode;

    logic [10:0] next_cycle;
    logic [1:0]  next_mode;
    logic [10:0] last_cycle;
    logic        inject;
    logic        force_hold;

    // NEXT CYCLE AND MODE
    assign last_cycle = (frame_mode == MODE_INJECT || frame_mode == MODE_FORCE) ? LAST_TEST : LAST_NORMAL;
    assign next_cycle = (!running || cycle == last_cycle) ? 11'd0 : cycle + 11'd1;
    assign next_mode  = (next_cycle == 11'd0) ? mode : frame_mode;
    assign inject     = (next_mode == MODE_INJECT);
    assign force_hold = (next_mode == MODE_FORCE);

    // STATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            cycle      <= 11'd0;
            frame_mode <= 2'b00;
        end else begin
            running    <= 1'b1;
            cycle      <= next_cycle;
            frame_mode <= next_mode;
        end
    end

    // Outputs are decoded from the next cycle and registered, so each phase
    // changes on the clock edge that starts its cycle and never glitches.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync <= 1'b0;
            az   <= 1'b1;
            sum  <= 1'b1;
            rst  <= 1'b0;
            sh   <= 1'b0;
            t1   <= 1'b0;
            t2   <= 1'b0;
            t3   <= 1'b0;
            frc  <= 1'b0;
        end else begin
            sync <= (next_cycle == 11'd0);
            az   <= force_hold || (next_cycle <= 11'd19);
            sum  <= force_hold || (next_cycle <= 11'd20);
            rst  <= !force_hold && (next_cycle >= 11'd22) && (next_cycle <= 11'd26);
            if (inject)
                sh <= (next_cycle >= 11'd23) && (next_cycle <= 11'd76);
            else if (force_hold)
                sh <= 1'b0;
            else
                sh <= ((next_cycle >= 11'd39) && (next_cycle <= 11'd41))
                   || ((next_cycle >= 11'd1039) && (next_cycle <= 11'd1041));
            t1   <= inject;
            t2   <= inject;
            t3   <= !inject;
            frc  <= force_hold;
        end
    end

endmodule
