`timescale 1ns / 1ps

module power_tb;

    reg         clk_ref = 1'b0;
    reg         rst_n = 1'b0;
    reg  [3:0]  addr = 4'h2;
    reg  [15:0] wdata = 16'd0;
    reg         we = 1'b0;
    reg         above = 1'b0;
    reg         wide = 1'b0;
    reg         mon_clk = 1'b0;
    wire [15:0] rdata;
    wire        en_bias, en_reg, en_cp, tap_en, preset, restart, rst, lock, cal_error;
    wire [3:0]  trim, ratio;
    wire [4:0]  tap_sel;
    wire [2:0]  band;

    reimon_logic dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .en_bias(en_bias), .en_reg(en_reg), .en_cp(en_cp), .trim(trim), .tap_sel(tap_sel),
        .tap_en(tap_en), .preset(preset), .band(band), .ratio(ratio), .restart(restart), .rst(rst),
        .above(above), .wide(wide), .mon_clk(mon_clk), .lock(lock), .cal_error(cal_error));

    always #10 clk_ref = ~clk_ref;

    // ring stand-in
    // The ring runs at 282 MHz times 1.15 per band at T16 and moves 4.5 % a tap. With the loop
    // closed it sits at N times 50 MHz, and the C1 plate at that frequency's tap.
    real    level = 0.0;
    real    ring_mhz;
    integer closed_cycles = 0;

    function real band_mhz(input [2:0] b, input real taps);
        real f;
        begin
            f = 282.0 * (1.15 ** b) * (1.0 + 0.045 * (taps - 16.0));
            band_mhz = f < 50.0 ? 50.0 : f;
        end
    endfunction

    function real lock_tap(input [2:0] b, input [3:0] n);
        begin
            lock_tap = 16.0 + (n * 50.0 / (282.0 * (1.15 ** b)) - 1.0) / 0.045;
        end
    endfunction

    wire closed = !restart && !rst;

    always @(posedge clk_ref) begin
        if (preset)
            level <= tap_sel;
        else if (closed)
            level <= lock_tap(band, ratio);
        else if (!rst && en_cp)
            level <= level + 0.11 * (1.0 + (trim - 8.0) / 16.0);
        closed_cycles <= closed ? closed_cycles + 1 : 0;
    end

    always @(negedge clk_ref) begin
        wide <= closed && closed_cycles < 20;
        above <= level > tap_sel + 0.5;
    end

    always begin
        if (en_reg !== 1'b1 || band === 3'bx || tap_sel === 5'bx) begin
            #10;
        end else begin
            ring_mhz = closed ? ratio * 50.0 : band_mhz(band, level);
            #(4000.0 / ring_mhz) mon_clk = ~mon_clk;
        end
    end

    // register bus
    task write_register(input [3:0] address, input [15:0] data);
        begin
            @(negedge clk_ref);
            addr = address;
            wdata = data;
            we = 1'b1;
            @(negedge clk_ref);
            we = 1'b0;
            addr = 4'h2;
        end
    endtask

    task wait_status(input integer bit_index, input value, input integer limit, output integer cycles);
        begin
            cycles = 0;
            @(negedge clk_ref);
            @(negedge clk_ref);
            while (rdata[bit_index] !== value && cycles < limit) begin
                @(negedge clk_ref);
                cycles = cycles + 1;
            end
            if (rdata[bit_index] !== value) begin
                $display("power_tb: status bit %0d not %0d after %0d cycles", bit_index, value, limit);
                $finish;
            end
        end
    endtask

    reg [255:0] mode;
    reg [1023:0] vcd;
    integer cycles;

    initial begin
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("vcd=%s", vcd)) begin
            $display("power_tb: +mode and +vcd are needed");
            $finish;
        end

        #95 rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);

        // N = 12 on band 5, T17, trim 8, closed without calibration
        write_register(4'h1, 16'd12);
        write_register(4'hC, {4'd0, 4'd8, 5'd17, 3'd5});
        write_register(4'h0, 16'h0009);
        wait_status(0, 1'b1, 2000, cycles);
        $display("power_tb: locked after %0d cycles", cycles);

        // two windows of tracking before the record
        repeat (512) @(posedge clk_ref);

        $dumpfile(vcd);
        if (mode == "running") begin
            $dumpvars(0, dut);
            repeat (2048) @(posedge clk_ref);
            $display("power_tb: running for 2048 cycles, lock %b, tap %0d", lock, tap_sel);
            if (lock !== 1'b1) begin
                $display("power_tb: lock lost while running");
                $finish;
            end
        end else if (mode == "calibration") begin
            write_register(4'h0, 16'h0003);
            $dumpvars(0, dut);
            wait_status(3, 1'b1, 8, cycles);
            wait_status(3, 1'b0, 40000, cycles);
            @(negedge clk_ref);
            addr = 4'h4;
            @(negedge clk_ref);
            @(negedge clk_ref);
            $display("power_tb: calibration for %0d cycles, cal_error %b, valid %b", cycles, cal_error, rdata[12:6]);
            if (cal_error !== 1'b0 || rdata[12:6] !== 7'h7f) begin
                $display("power_tb: calibration failed");
                $finish;
            end
        end else begin
            $display("power_tb: unknown mode %0s", mode);
            $finish;
        end
        $dumpflush;
        $display("power_tb: done");
        $finish;
    end

endmodule
