`timescale 1ns / 1ps

module lock_detect #(
    parameter int LOCK_CYCLES = 64
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       closed,
    input  logic       wide,
    input  logic       stalled,
    input  logic [2:0] slot,
    input  logic       window_valid,
    input  logic       window_done,
    input  logic       window_deviation,
    output logic       lock,
    output logic       deviation
);

    logic [$clog2(LOCK_CYCLES+1)-1:0] quiet;
    logic [6:0] flagged;
    logic       flag_next;
    logic       quiet_reset;

    assign quiet_reset = !closed || wide || stalled;

    // consecutive quiet comparisons
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            quiet <= '0;
        else if (quiet_reset)
            quiet <= '0;
        else if (quiet != LOCK_CYCLES[$bits(quiet)-1:0])
            quiet <= quiet + 1'b1;
    end

    // A deviating window holds lock off for its ratio until a window of that ratio counts
    // right. Loop closures and ratio writes leave the flags as they are.
    assign flag_next = window_valid && window_done ? window_deviation : flagged[slot];
    assign deviation = flagged[slot];

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            flagged <= '0;
        else if (window_valid && window_done)
            flagged[slot] <= window_deviation;
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            lock <= 1'b0;
        else
            lock <= !quiet_reset && !flag_next && quiet >= LOCK_CYCLES[$bits(quiet)-1:0] - 1'b1;
    end

endmodule
