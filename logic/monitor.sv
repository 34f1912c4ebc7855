`timescale 1ns / 1ps

module monitor (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        mon_clk,
    input  logic [3:0]  ratio,
    input  logic        abort,
    output logic [11:0] count,
    output logic        done,
    output logic        deviation,
    output logic        stalled
);

    localparam int Width = 12;
    localparam int Tolerance = 2;
    // a ring at 300 MHz leaves the snapshot unchanged for at most one cycle in a row
    localparam int StallCycles = 3;
    localparam int StallWidth = $clog2(StallCycles + 1);

    // mon_clk domain
    // rst_n is released without a mon_clk synchroniser. The first increment
    // after release changes one bit of either register, so a recovery miss
    // only delays the count by one edge.
    logic [Width-1:0] edge_binary;
    logic [Width-1:0] edge_gray;

    always_ff @(posedge mon_clk or negedge rst_n) begin
        if (!rst_n) begin
            edge_binary <= '0;
            edge_gray <= '0;
        end else begin
            edge_binary <= edge_binary + 1'b1;
            edge_gray <= (edge_binary + 1'b1) ^ ((edge_binary + 1'b1) >> 1);
        end
    end

    // gray synchroniser
    logic [Width-1:0] gray_meta;
    logic [Width-1:0] gray_sync;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= edge_gray;
            gray_sync <= gray_meta;
        end
    end

    // stalled counter
    logic [Width-1:0] gray_last;
    logic [StallWidth-1:0] unchanged;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_last <= '0;
            unchanged <= '0;
        end else begin
            gray_last <= gray_sync;
            if (gray_sync != gray_last)
                unchanged <= '0;
            else if (unchanged != StallWidth'(StallCycles))
                unchanged <= unchanged + 1'b1;
        end
    end

    assign stalled = unchanged == StallWidth'(StallCycles);

    // gray to binary
    logic [Width-1:0] snapshot;

    for (genvar i = 0; i < Width; i++) begin : gray_decode
        assign snapshot[i] = ^gray_sync[Width-1:i];
    end

    // window timer and result
    // The snapshot trails mon_clk by two reference cycles and holds the reset
    // value until the synchroniser has filled. The first window after reset is
    // therefore held for three cycles, as abort holds it, so that it starts at
    // the first reference edge after the release.
    logic [1:0] settle;
    logic [7:0] cycle;
    logic [Width-1:0] window_start;
    logic [Width-1:0] difference;
    logic signed [Width:0] error;
    logic outside;

    assign difference = snapshot - window_start;
    assign error = $signed({1'b0, difference}) - $signed({4'b0, ratio, 5'b0});
    assign outside = error > Tolerance || error < -Tolerance;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            settle <= 2'd3;
            cycle <= '0;
            window_start <= '0;
            count <= '0;
            done <= 1'b0;
            deviation <= 1'b0;
        end else if (abort || settle != 2'd0) begin
            settle <= settle - (settle != 2'd0);
            cycle <= '0;
            window_start <= snapshot;
            done <= 1'b0;
        end else begin
            cycle <= cycle + 1'b1;
            done <= 1'b0;
            if (cycle == 8'd255) begin
                window_start <= snapshot;
                count <= difference;
                deviation <= outside;
                done <= 1'b1;
            end
        end
    end

endmodule
