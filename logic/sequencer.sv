// Frame sequencer for the channel switches, one phase per clock cycle.
`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       gain,    // 1 = low gain, Cint2 joins Cint
    output logic       sync,
    output logic       az_n,    // the four _n outputs are low while their switch is closed
    output logic       sum_n,
    output logic       rst,
    output logic       sh,
    output logic       t1,
    output logic       t2,
    output logic       t3_n,
    output logic       frc_n,
    output logic       lg,      // Cint2's free plate to the integrator output
    output logic       hg_n,    // Cint2's free plate to Vref, low while closed
    output logic       stby     // bias disabled
);

    localparam logic [1:0] MODE_INJECT = 2'b01;
    localparam logic [1:0] MODE_FORCE  = 2'b10;
    localparam logic [1:0] MODE_STANDBY = 2'b11;
    localparam logic [1:0] WAKE_FRAMES = 2'd2;    // 2.1 ms in the reset state, as at power-up

    // PHASES, first and last cycle of each closed switch
    localparam logic [10:0] AZ_LAST       = 11'd19;
    localparam logic [10:0] SUM_LAST      = 11'd20;
    localparam logic [10:0] RST_FIRST     = 11'd22;
    localparam logic [10:0] RST_LAST      = 11'd26;
    localparam logic [10:0] SH_R_FIRST    = 11'd23;    // tracks from inside reset
    localparam logic [10:0] SH_R_LAST     = 11'd41;    // opens at 42 (V_R)
    localparam logic [10:0] SH_S_FIRST    = 11'd1002;
    localparam logic [10:0] SH_S_LAST     = 11'd1041;  // opens at 1042 (V_S)
    localparam logic [10:0] SH_TEST_LAST  = 11'd76;    // opens at 77
    localparam logic [10:0] CLEAR_FIRST   = 11'd1043;  // S_rst again after V_S, to the
    localparam logic [10:0] CLEAR_LAST    = 11'd1048;  // edge before the next auto-zero
    localparam logic [10:0] LAST_NORMAL   = 11'd1049;
    localparam logic [10:0] LAST_TEST     = 11'd79;

    logic        running;
    logic [10:0] cycle;
    logic [1:0]  frame_mode;
    logic        frame_gain;
    logic [1:0]  wake;          // wake frames left, this one included

    logic [10:0] next_cycle;
    logic [1:0]  next_mode;
    logic        next_gain;
    logic [1:0]  next_wake;
    logic [10:0] last_cycle;
    logic        asleep;
    logic        resting;
    logic        inject;
    logic        force_hold;
    logic        low_gain;

    // NEXT CYCLE AND MODE
    // A standby frame and the wake frames after it keep the normal length, so the frame
    // counter and SYNC run on and MODE is read at each frame start.
    assign last_cycle = (wake == 2'd0 && (frame_mode == MODE_INJECT || frame_mode == MODE_FORCE)) ? LAST_TEST : LAST_NORMAL;
    assign next_cycle = (!running || cycle == last_cycle) ? 11'd0 : cycle + 11'd1;
    assign next_mode  = (next_cycle == 11'd0) ? mode : frame_mode;
    assign next_gain  = (next_cycle == 11'd0) ? gain : frame_gain;

    always_comb begin
        if (next_cycle != 11'd0)
            next_wake = wake;
        else if (mode == MODE_STANDBY)
            next_wake = 2'd0;
        else if (frame_mode == MODE_STANDBY)
            next_wake = WAKE_FRAMES;
        else if (wake != 2'd0)
            next_wake = wake - 2'd1;
        else
            next_wake = 2'd0;
    end

    // Standby and waking hold the reset state, and only standby turns the bias off. The
    // held bias gates then track their references throughout the wake frames.
    assign asleep     = (next_mode == MODE_STANDBY);
    assign resting    = asleep || (next_wake != 2'd0);
    assign inject     = !resting && (next_mode == MODE_INJECT);
    assign force_hold = !resting && (next_mode == MODE_FORCE);
    assign low_gain   = !resting && next_gain;

    // STATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            cycle      <= 11'd0;
            frame_mode <= 2'b00;
            frame_gain <= 1'b0;
            wake       <= 2'd0;
        end else begin
            running    <= 1'b1;
            cycle      <= next_cycle;
            frame_mode <= next_mode;
            frame_gain <= next_gain;
            wake       <= next_wake;
        end
    end

    // Outputs are decoded from the next cycle and registered, so each phase
    // changes on the clock edge that starts its cycle and never glitches.
    // The reset state is the auto-zero state with S_t3 and S_frc also closed,
    // which gives every node of the channel a DC path, and Cint2's free plate
    // on Vref. It is the all-zero output word, so the channel also sits in it
    // before the first clock edge and at a simulator's operating point.
    // In a normal frame S_rst closes again once V_S is held, so the integrator
    // leaves any overload and returns to Vref with SUM before auto-zero starts.
    // Auto-zero then starts from the same state after every frame, and its 20
    // cycles need not also bring the second stage out of saturation.
    // Cint2's two switches break before they make: each closes only on the
    // edge after the other has opened.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync  <= 1'b0;
            az_n  <= 1'b0;
            sum_n <= 1'b0;
            rst   <= 1'b0;
            sh    <= 1'b0;
            t1    <= 1'b0;
            t2    <= 1'b0;
            t3_n  <= 1'b0;
            frc_n <= 1'b0;
            lg    <= 1'b0;
            hg_n  <= 1'b0;
            stby  <= 1'b0;
        end else begin
            sync  <= (next_cycle == 11'd0);
            az_n  <= !(resting || force_hold || (next_cycle <= AZ_LAST));
            sum_n <= !(resting || force_hold || (next_cycle <= SUM_LAST));
            rst   <= !resting && !force_hold && (((next_cycle >= RST_FIRST) && (next_cycle <= RST_LAST))
                     || (!inject && (next_cycle >= CLEAR_FIRST) && (next_cycle <= CLEAR_LAST)));
            if (resting)
                sh   <= 1'b0;
            else if (inject)
                sh   <= (next_cycle >= SH_R_FIRST) && (next_cycle <= SH_TEST_LAST);
            else if (force_hold)
                sh   <= 1'b0;
            else
                sh   <= ((next_cycle >= SH_R_FIRST) && (next_cycle <= SH_R_LAST))
                     || ((next_cycle >= SH_S_FIRST) && (next_cycle <= SH_S_LAST));
            t1    <= inject;
            t2    <= inject;
            t3_n  <= inject;
            frc_n <= !(resting || force_hold);
            lg    <= low_gain && hg_n;
            hg_n  <= low_gain || lg;
            stby  <= asleep;
        end
    end

endmodule
