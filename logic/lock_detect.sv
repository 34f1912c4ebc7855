`timescale 1ns / 1ps

module lock_detect #(
    parameter int LOCK_CYCLES = 64
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic closed,
    input  logic clear,
    input  logic wide,
    input  logic window_valid,
    input  logic window_done,
    input  logic window_deviation,
    output logic lock,
    output logic deviation
);

    logic [$clog2(LOCK_CYCLES+1)-1:0] quiet;

    // consecutive quiet comparisons
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            quiet <= '0;
        else if (!closed || wide)
            quiet <= '0;
        else if (quiet != LOCK_CYCLES[$bits(quiet)-1:0])
            quiet <= quiet + 1'b1;
    end

    // a deviating window holds lock off until a good one
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            deviation <= 1'b0;
        else if (clear)
            deviation <= 1'b0;
        else if (window_valid && window_done)
            deviation <= window_deviation;
    end

    assign lock = closed && !deviation && quiet == LOCK_CYCLES[$bits(quiet)-1:0];

endmodule
