`timescale 1ns / 1ps

module weight_tb;

    logic clk_ref = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic [3:0] running = 4'd6;
    logic [55:0] gains = '0;
    logic [41:0] weights;
    logic ready;

    int failures = 0;
    int checked = 0;

    weight_divider dut (.*);

    always #10 clk_ref = ~clk_ref;

    function automatic int expected(int ratio, int run, int gain_run, int gain);
        int q;
        if (gain == 0)
            return 16;
        q = (32 * ratio * gain_run + run * gain) / (2 * run * gain);
        return q > 63 ? 63 : q;
    endfunction

    int values [7];
    int seed;
    int run;

    // weights for the running ratio and the counts in values
    task automatic check();
        for (int j = 0; j < 7; j++)
            gains[8 * j +: 8] = 8'(values[j]);
        running = 4'(run);
        @(negedge clk_ref) start = 1'b1;
        @(negedge clk_ref) start = 1'b0;
        wait (ready);
        @(negedge clk_ref);
        for (int j = 0; j < 7; j++) begin
            checked++;
            if (weights[6 * j +: 6] != expected(j + 6, run, values[run - 6], values[j])) begin
                failures++;
                $display("FAIL N=%0d running %0d gains %0d and %0d: %0d, not %0d", j + 6, run, values[run - 6],
                         values[j], weights[6 * j +: 6], expected(j + 6, run, values[run - 6], values[j]));
            end
        end
    endtask

    initial begin
        seed = 20261222;
        #35 rst_n = 1'b1;

        // corners of the 8-bit counts
        for (run = 6; run <= 12; run++) begin
            foreach (values[j]) values[j] = 255;
            check();
            foreach (values[j]) values[j] = j == run - 6 ? 255 : 1;
            check();
            foreach (values[j]) values[j] = j == run - 6 ? 1 : 255;
            check();
            foreach (values[j]) values[j] = j == run - 6 ? 0 : 40;
            check();
            foreach (values[j]) values[j] = j % 2 == 0 ? 0 : 30 + 5 * j;
            check();
        end

        // counts near the typical ones, where rounding decides
        for (int trial = 0; trial < 400; trial++) begin
            run = 6 + $unsigned($random(seed)) % 7;
            foreach (values[j]) values[j] = 20 + $unsigned($random(seed)) % 80;
            check();
        end

        // anything
        for (int trial = 0; trial < 200; trial++) begin
            run = 6 + $unsigned($random(seed)) % 7;
            foreach (values[j]) values[j] = $unsigned($random(seed)) % 256;
            check();
        end

        $display("checked %0d weights", checked);
        if (failures == 0)
            $display("PASS");
        $finish;
    end

endmodule
