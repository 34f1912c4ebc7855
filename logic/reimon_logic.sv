`timescale 1ns / 1ps

module reimon_logic (
    input  logic        clk_ref,
    input  logic        rst_n,

    // register bus
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // macro controls
    output logic        en_bias,
    output logic        en_reg,
    output logic        en_cp,
    output logic [3:0]  trim,
    output logic [4:0]  tap_sel,
    output logic        tap_en,
    output logic        preset,
    output logic [2:0]  band,
    output logic [3:0]  ratio,
    output logic        restart,
    output logic        rst,

    // macro observations
    input  logic        above,
    input  logic        wide,
    input  logic        mon_clk,

    output logic        lock,
    output logic        cal_error
);

    localparam logic [3:0] ADDR_CONTROL = 4'h0;
    localparam logic [3:0] ADDR_RATIO = 4'h1;
    localparam logic [3:0] ADDR_STATUS = 4'h2;
    localparam logic [3:0] ADDR_COUNT = 4'h3;
    localparam logic [3:0] ADDR_VALID = 4'h4;
    localparam logic [3:0] ADDR_EDGE_INDEX = 4'h5;
    localparam logic [3:0] ADDR_EDGE_COUNT = 4'hD;
    localparam logic [3:0] ADDR_GAIN_INDEX = 4'hE;
    localparam logic [3:0] ADDR_GAIN = 4'hF;

    // reset release
    logic reset_meta, reset_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    // asynchronous inputs
    logic wide_sync, above_sync;

    synchronizer #(.RESET_VALUE(1'b1)) wide_synchronizer (
        .clk(clk_ref), .rst_n(reset_n), .d(wide), .q(wide_sync));

    synchronizer above_synchronizer (
        .clk(clk_ref), .rst_n(reset_n), .d(above), .q(above_sync));

    // registers
    logic enable, skip_calibration;
    logic calibrate, clear_error, self_test, ratio_write, code_write;
    logic [3:0] edge_index, gain_index;
    logic register_clk;

    clock_gate register_gate (.clk(clk_ref), .enable(we), .gated_clk(register_clk));

    always_ff @(posedge register_clk or negedge reset_n) begin
        if (!reset_n) begin
            enable <= 1'b0;
            skip_calibration <= 1'b0;
            edge_index <= '0;
            gain_index <= '0;
        end else if (we && addr == ADDR_CONTROL) begin
            enable <= wdata[0];
            skip_calibration <= wdata[3];
        end else if (we && addr == ADDR_EDGE_INDEX)
            edge_index <= wdata[3:0];
        else if (we && addr == ADDR_GAIN_INDEX)
            gain_index <= wdata[3:0];
    end

    assign calibrate = we && addr == ADDR_CONTROL && wdata[1];
    assign clear_error = we && addr == ADDR_CONTROL && wdata[2];
    assign self_test = we && addr == ADDR_CONTROL && wdata[4];
    assign ratio_write = we && addr == ADDR_RATIO;
    assign code_write = we && addr >= 4'd6 && addr <= 4'd12;

    // monitor
    logic        window_abort, window_valid, window_done, window_deviation, stalled;
    logic [11:0] window_count;

    monitor monitor_counter (
        .clk_ref(clk_ref),
        .rst_n(reset_n),
        .mon_clk(mon_clk),
        .ratio(ratio),
        .abort(window_abort),
        .count(window_count),
        .done(window_done),
        .deviation(window_deviation),
        .stalled(stalled)
    );

    // sequencer and calibration
    logic        pfd_hold, closed, busy, refused, deviation, outside, count_valid;
    logic [6:0]  valid;
    logic [7:0]  gain;
    logic [11:0] read_code;
    logic [9:0]  edge_count;
    logic        test_done;

    controller sequencer (
        .clk_ref(clk_ref),
        .rst_n(reset_n),
        .enable(enable),
        .skip_calibration(skip_calibration),
        .calibrate(calibrate),
        .self_test(self_test),
        .clear_error(clear_error),
        .ratio_write(ratio_write),
        .ratio_data(wdata[3:0]),
        .code_write(code_write),
        .code_ratio(addr),
        .code_data(wdata[11:0]),
        .read_ratio(addr),
        .read_code(read_code),
        .read_edge(edge_index),
        .edge_count(edge_count),
        .test_done(test_done),
        .above(above_sync),
        .lock(lock),
        .window_done(window_done),
        .window_count(window_count),
        .en_bias(en_bias),
        .en_reg(en_reg),
        .en_cp(en_cp),
        .trim(trim),
        .tap_sel(tap_sel),
        .tap_en(tap_en),
        .preset(preset),
        .band(band),
        .ratio(ratio),
        .restart(restart),
        .pfd_hold(pfd_hold),
        .window_abort(window_abort),
        .window_valid(window_valid),
        .count_valid(count_valid),
        .closed(closed),
        .busy(busy),
        .cal_error(cal_error),
        .refused(refused),
        .valid(valid),
        .outside(outside),
        .read_gain_ratio(gain_index),
        .read_gain(gain)
    );

    // The detector's reset is released on the falling edge after the restart is released,
    // so it falls after the divider's restart and half a cycle before the first paired edges.
    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n)
            rst <= 1'b1;
        else
            rst <= pfd_hold;
    end

    lock_detect lock_detector (
        .clk_ref(clk_ref),
        .rst_n(reset_n),
        .closed(closed),
        .wide(wide_sync),
        .stalled(stalled),
        .slot(ratio[2:0] - 3'd6),
        .window_valid(window_valid),
        .window_done(window_done),
        .window_deviation(window_deviation),
        .lock(lock),
        .deviation(deviation)
    );

    // read back
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n)
            rdata <= '0;
        else begin
            case (addr)
                ADDR_CONTROL: rdata <= {12'd0, skip_calibration, 2'd0, enable};
                ADDR_RATIO:   rdata <= {12'd0, ratio};
                ADDR_STATUS:  rdata <= {9'd0, outside, test_done, refused, busy, deviation, cal_error, lock};
                ADDR_COUNT:   rdata <= {count_valid, 3'd0, window_count};
                ADDR_VALID:   rdata <= {3'd0, valid, 6'd0};
                ADDR_EDGE_INDEX: rdata <= {12'd0, edge_index};
                ADDR_EDGE_COUNT: rdata <= {6'd0, edge_count};
                ADDR_GAIN_INDEX: rdata <= {12'd0, gain_index};
                ADDR_GAIN:    rdata <= {8'd0, gain};
                default:      rdata <= (addr >= 4'd6 && addr <= 4'd12)
                                       ? {valid[addr[2:0] - 3'd6], 3'd0, read_code} : 16'd0;
            endcase
        end
    end

endmodule
