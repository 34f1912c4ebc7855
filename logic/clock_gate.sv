`timescale 1ns / 1ps

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    // The kit's integrated gate is instantiated by hand, so synthesis never builds the latch
    // from generic cells. Simulation uses the kit's own model of the cell.
    sg13g2_lgcp_1 icg (
        .CLK(clk),
        .GATE(enable),
        .GCLK(gated_clk)
    );

endmodule
