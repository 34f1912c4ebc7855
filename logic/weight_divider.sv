`timescale 1ns / 1ps

module weight_divider (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  running,
    input  logic [55:0] gains,
    output logic [41:0] weights,
    output logic        ready
);

    // round(16 * Nj * dr / (Nr * dj)) for every ratio j, one quotient bit a cycle
    logic        busy, setup, over;
    logic [2:0]  slot, index, quotient_bit;
    logic [7:0]  gain_running, gain_slot;
    logic [3:0]  ratio_slot;
    logic [16:0] dividend, rest;
    logic [12:0] divisor;
    logic [18:0] shifted;
    logic [6:0]  quotient;
    logic        take;

    assign index = running[2:0] - 3'd6;
    assign gain_running = gains[8 * index +: 8];
    assign gain_slot = gains[8 * slot +: 8];
    assign ratio_slot = {1'b0, slot} + 4'd6;
    assign dividend = 17'(ratio_slot * gain_running) * 17'd32 + 17'(running * gain_slot);
    assign shifted = {6'b0, divisor} << quotient_bit;
    assign take = {2'b0, rest} >= shifted;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            ready <= 1'b0;
            setup <= 1'b0;
            over <= 1'b0;
            slot <= '0;
            quotient_bit <= '0;
            rest <= '0;
            divisor <= '0;
            quotient <= '0;
            weights <= {7{6'd16}};
        end else if (start) begin
            busy <= 1'b1;
            ready <= 1'b0;
            slot <= '0;
            setup <= 1'b1;
        end else if (busy) begin
            if (setup) begin
                rest <= dividend;
                divisor <= 13'(running * gain_slot) << 1;
                over <= {4'b0, dividend} >= (21'(running * gain_slot) << 8);
                quotient <= '0;
                quotient_bit <= 3'd6;
                setup <= 1'b0;
            end else begin
                if (take) begin
                    rest <= rest - shifted[16:0];
                    quotient[quotient_bit] <= 1'b1;
                end
                if (quotient_bit == 3'd0) begin
                    if (gain_slot == 0)
                        weights[6 * slot +: 6] <= 6'd16;
                    else if (over || quotient[6])
                        weights[6 * slot +: 6] <= 6'd63;
                    else
                        weights[6 * slot +: 6] <= quotient[5:0] | 6'(take);
                    setup <= 1'b1;
                    slot <= slot + 1'b1;
                    if (slot == 3'd6) begin
                        busy <= 1'b0;
                        ready <= 1'b1;
                    end
                end else
                    quotient_bit <= quotient_bit - 1'b1;
            end
        end
    end

endmodule
