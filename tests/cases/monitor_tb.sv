`timescale 1ns / 1ps

module monitor_tb;

    logic clk_ref = 1'b0;
    logic rst_n;
    logic mon_clk = 1'b0;
    logic [3:0] ratio = 4'd6;
    logic abort = 1'b0;
    logic [11:0] count;
    logic done;
    logic deviation;
    logic stalled;

    real half_period = 0.0;
    int failures = 0;

    monitor dut (.*);

    always #10 clk_ref = ~clk_ref;

    // mon_clk of a given frequency, or stopped when half_period is zero
    initial forever begin
        if (half_period > 0.0) begin
            #(half_period) mon_clk = ~mon_clk;
        end else begin
            #1;
        end
    end

    task automatic expect_window(input int low, input int high, input logic flag, input string name);
        @(negedge done);
        if (count < low || count > high || deviation !== flag) begin
            $display("FAIL %s: count %0d, deviation %b", name, count, deviation);
            failures++;
        end else begin
            $display("ok %s: count %0d, deviation %b", name, count, deviation);
        end
    endtask

    task automatic skip_window();
        @(negedge done);
    endtask

    task automatic run_at(input real ring_mhz);
        half_period = 1000.0 / (ring_mhz / 8.0) / 2.0;
    endtask

    initial begin
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #1;
        if ((^{count, done, deviation}) === 1'bx || count !== 12'd0 || done !== 1'b0 || deviation !== 1'b0) begin
            $display("FAIL reset: outputs %b %b %b", count, done, deviation);
            failures++;
        end

        // first window after reset, then steady windows
        run_at(300.0);
        #93 rst_n = 1'b1;
        expect_window(192, 192, 1'b0, "first window at 300 MHz");
        expect_window(192, 192, 1'b0, "300 MHz");

        ratio = 4'd12;
        run_at(600.0);
        skip_window();
        expect_window(384, 384, 1'b0, "600 MHz");

        // tolerance at N = 12: 386 passes, 387 and 381 are flagged
        run_at(386.0 * 1.5625);
        skip_window();
        expect_window(386, 386, 1'b0, "two counts fast");
        run_at(387.0 * 1.5625);
        skip_window();
        expect_window(387, 387, 1'b1, "three counts fast");
        run_at(381.0 * 1.5625);
        skip_window();
        expect_window(381, 381, 1'b1, "three counts slow");

        // the highest monitor clock
        ratio = 4'd15;
        run_at(1200.0);
        skip_window();
        expect_window(768, 768, 1'b1, "150 MHz monitor clock");

        // abort mid-window: no done while high, a whole window after it falls
        ratio = 4'd6;
        run_at(300.0);
        skip_window();
        repeat (100) @(posedge clk_ref);
        abort <= 1'b1;
        repeat (300) begin
            @(posedge clk_ref);
            if (done) begin
                $display("FAIL abort: done while abort is high");
                failures++;
            end
        end
        abort <= 1'b0;
        expect_window(192, 192, 1'b0, "first window after abort");

        // stopped mon_clk: a wrong count, and no hang
        half_period = 0.0;
        expect_window(0, 192, 1'b1, "clock stops");
        expect_window(0, 0, 1'b1, "stopped clock");

        if (failures == 0) $display("PASS");
        else $display("FAILED %0d", failures);
        $finish;
    end

    initial begin
        #2_000_000;
        $display("FAIL timeout");
        $finish;
    end

endmodule
