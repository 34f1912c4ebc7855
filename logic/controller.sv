`timescale 1ns / 1ps

module controller #(
    parameter int BIAS_CYCLES = 64,
    parameter int TAP_LEAD_CYCLES = 12,
    parameter int SOFT_STEP_CYCLES = 16,
    parameter int PRESET_CYCLES = 16,
    parameter int SETTLE_CYCLES = 16,
    parameter int CHARGE_CYCLES = 48,
    // the first window after closure waits for lock at most this long, so a dead loop is still counted
    parameter int LOCK_WAIT_CYCLES = 256,
    // preset opens this long before the loop closes, so its switches' charge settles into C1
    parameter int FLOAT_CYCLES = 4,
    parameter int MID_TAP = 16,
    parameter int LOCK_TAP_LOW = 12,
    parameter int LOCK_TAP_HIGH = 20,
    parameter int TRIAL_CODE = 8,
    // charge rise in counts per unit of N, in sixteenths, at the wanted loop gain
    parameter int RISE_PER_RATIO = 122
) (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        skip_calibration,
    input  logic        calibrate,
    input  logic        self_test,
    input  logic        clear_error,
    input  logic        ratio_write,
    input  logic [3:0]  ratio_data,
    input  logic        code_write,
    input  logic [3:0]  code_ratio,
    input  logic [11:0] code_data,
    input  logic [3:0]  read_ratio,
    output logic [11:0] read_code,
    input  logic [3:0]  read_edge,
    output logic [9:0]  edge_count,
    output logic        test_done,

    input  logic        above,
    input  logic        lock,
    input  logic        window_done,
    input  logic [11:0] window_count,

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
    output logic        pfd_hold,

    output logic        window_abort,
    output logic        window_valid,
    output logic        count_valid,
    output logic        closed,
    output logic        busy,
    output logic        cal_error,
    output logic        refused,
    output logic [6:0]  valid,
    output logic        outside,
    input  logic [3:0]  read_gain_ratio,
    output logic [7:0]  read_gain
);

    typedef enum logic [4:0] {
        S_OFF, S_BIAS, S_TAP_LEAD, S_SOFT,
        S_SCAN, S_RATIO, S_SELECT, S_LIMIT, S_LIMIT_CHECK,
        S_GAIN_HIGH, S_GAIN_LOW, S_CHARGE, S_RISE, S_TRIM,
        S_STORE, S_FAIL,
        S_OPEN, S_FLOAT, S_RELOCK, S_RUN,
        S_MEASURE_SETTLE, S_MEASURE_WAIT, S_TEST, S_WALK
    } state_t;

    state_t state, resume;
    logic [8:0] timer;
    logic       test_only;

    // stored codes, index N - 6
    logic [2:0] band_store [0:6];
    logic [4:0] tap_store [0:6];
    logic [3:0] trim_store [0:6];

    // Tracking keeps each ratio's tap as a base and an offset in sixteenths of a tap. The
    // base is the calibrated or written tap, and it takes the running ratio's own moves.
    logic signed [9:0] shift_store [0:6];
    logic [7:0] gain_store [0:6];
    logic [5:0] weight [0:6];

    function automatic logic [4:0] tap_now(input logic [4:0] base, input logic signed [9:0] shift);
        logic signed [9:0] rounded;
        logic signed [6:0] sum;
        rounded = (shift + 10'sd8) >>> 4;
        sum = $signed({2'b0, base}) + 7'(rounded);
        if (sum < 0)
            tap_now = 5'd0;
        else if (sum > 7'sd31)
            tap_now = 5'd31;
        else
            tap_now = sum[4:0];
    endfunction

    logic [4:0] tap_current [0:6];
    for (genvar i = 0; i < 7; i++) begin : current_taps
        assign tap_current[i] = tap_now(tap_store[i], shift_store[i]);
    end

    always_comb begin
        outside = 1'b0;
        for (int i = 0; i < 7; i++)
            if (valid[i] && (tap_current[i] < 5'(LOCK_TAP_LOW) || tap_current[i] > 5'(LOCK_TAP_HIGH)))
                outside = 1'b1;
    end

    assign read_gain = (read_gain_ratio >= 4'd6 && read_gain_ratio <= 4'd12)
                       ? gain_store[read_gain_ratio[2:0] - 3'd6] : 8'd0;

    // Band edges, index 2 * band + limit (0 at T0, 1 at T31). Calibration and the self-test
    // both count every band at both control limits, so the edges of the last of them are kept.
    logic [9:0]  band_edge [0:15];
    logic [3:0]  edge_index;

    assign edge_count = band_edge[read_edge];

    logic [3:0]  selected;
    logic [2:0]  slot;
    logic [9:0]  measured;
    logic [9:0]  counted;
    logic        measure_preset;

    // counts above the ring's range saturate
    assign counted = window_count > 12'd1023 ? 10'd1023 : window_count[9:0];

    // ratio under calibration
    logic [2:0]  cal_slot;
    logic [3:0]  cal_ratio;
    logic [9:0]  target;

    assign cal_ratio = {1'b0, cal_slot} + 4'd6;
    assign target = {1'b0, cal_ratio, 5'b0};
    assign slot = selected[2:0] - 3'd6;

    function automatic logic [4:0] scan_tap(input logic [1:0] point);
        case (point)
            2'd0: scan_tap = 5'(LOCK_TAP_LOW);
            2'd1: scan_tap = 5'(MID_TAP);
            default: scan_tap = 5'(LOCK_TAP_HIGH);
        endcase
    endfunction

    // band scan, every band at T12, T16 and T20
    logic [2:0]  scan_band;
    logic [1:0]  scan_point;
    logic [9:0]  count_low, count_mid, count_high;
    logic signed [10:0] delta_low, delta_high;

    assign delta_low = $signed({1'b0, count_mid}) - $signed({1'b0, count_low});
    assign delta_high = $signed({1'b0, count_high}) - $signed({1'b0, count_mid});

    // Each counted band is swept for every ratio while the next band is counted, one
    // (ratio, tap) pair a cycle. The prediction of each tap, in eighths of a count, is built by
    // adding the band's step per tap from T0 upward, so the sweep needs no multiplier. It meets
    // 8 times the T16 count at T16.
    logic        sweep_active;
    logic [2:0]  sweep_band, sweep_slot;
    logic [4:0]  cand_tap;
    logic [9:0]  cand_target;
    logic signed [16:0] cand_pred, pred_start, pred_step;
    logic signed [10:0] cand_delta;
    logic signed [16:0] cand_diff;
    logic [14:0] cand_err;
    logic        cand_near;

    assign pred_start = $signed({4'b0, count_low, 3'b0}) - (17'(delta_low) <<< 4) - (17'(delta_low) <<< 3);
    assign pred_step = cand_tap < 5'(MID_TAP) ? 17'(delta_low) <<< 1 : 17'(delta_high) <<< 1;
    assign cand_target = {1'b0, 4'({1'b0, sweep_slot} + 4'd6), 5'b0};
    assign cand_delta = cand_tap <= 5'(MID_TAP) ? delta_low : delta_high;
    assign cand_diff = cand_pred - $signed({4'b0, cand_target, 3'b0});
    assign cand_err = cand_diff < 0 ? 15'(-cand_diff) : 15'(cand_diff);
    assign cand_near = cand_delta > 0 && cand_err <= 15'(cand_delta);

    // class 2 lies in the lock window, class 1 outside it, class 0 is no crossing at all
    logic        judge_valid;
    logic [2:0]  judge_slot;
    logic [1:0]  judge_class;
    logic [14:0] judge_err;
    logic [4:0]  judge_tap;
    logic [4:0]  judge_dist;
    logic        judge_side;

    // best pair so far of each ratio
    logic [1:0]  best_class [0:6];
    logic [14:0] best_err [0:6];
    logic [2:0]  best_band [0:6];
    logic [4:0]  best_tap [0:6];
    logic        best_side [0:6];
    logic [4:0]  best_dist;
    logic        best_better;

    assign judge_dist = judge_tap >= 5'(MID_TAP) ? judge_tap - 5'(MID_TAP) : 5'(MID_TAP) - judge_tap;
    assign best_dist = best_tap[judge_slot] >= 5'(MID_TAP) ? best_tap[judge_slot] - 5'(MID_TAP)
                                                         : 5'(MID_TAP) - best_tap[judge_slot];

    // the first pair of band 0 always replaces what a previous calibration left
    always_comb begin
        if (sweep_band == 3'd0 && judge_tap == 5'd0)
            best_better = 1'b1;
        else if (judge_class != best_class[judge_slot])
            best_better = judge_class > best_class[judge_slot];
        else if (judge_class != 2'd0)
            best_better = judge_dist < best_dist || (judge_dist == best_dist && judge_err < best_err[judge_slot]);
        else
            best_better = judge_err < best_err[judge_slot];
    end

    // pair of the ratio under calibration
    logic [1:0]  chosen_class;
    logic [2:0]  chosen_band;
    logic [4:0]  chosen_tap;
    logic        chosen_side;

    assign chosen_class = best_class[cal_slot];
    assign chosen_band = best_band[cal_slot];
    assign chosen_tap = best_tap[cal_slot];
    assign chosen_side = best_side[cal_slot];

    // counting walk from a pair outside the window
    logic        walk_first, walk_up, walk_counted;
    logic [4:0]  walk_tap, walk_prev_tap;
    logic [9:0]  walk_prev;
    logic [9:0]  walk_miss, walk_prev_miss;
    logic        walk_dir;
    logic        walk_crossed, walk_end, walk_stuck;

    assign walk_miss = measured >= target ? measured - target : target - measured;
    assign walk_prev_miss = walk_prev >= target ? walk_prev - target : target - walk_prev;
    assign walk_dir = walk_first ? measured < target : walk_up;
    assign walk_crossed = !walk_first && (walk_up ? measured >= target : measured <= target);
    assign walk_end = walk_dir ? walk_tap == 5'd31 : walk_tap == 5'd0;
    assign walk_stuck = measured == 0 || (!walk_first && (walk_up ? measured <= walk_prev : measured >= walk_prev));

    // gain trim
    logic [9:0]  gain_high, gain_low;
    logic [4:0]  gain_tap_low;
    logic        gain_short;
    logic signed [10:0] rise;
    logic [4:0]  trim_step;
    logic [3:0]  trim_code;
    logic        trim_fault;
    logic [16:0] wanted;
    logic [20:0] scaled;

    assign gain_tap_low = chosen_tap < 5'd2 ? 5'd0 : (chosen_tap > 5'd29 ? 5'd27 : chosen_tap - 5'd2);
    assign gain_short = gain_high <= measured || {gain_high - measured, 5'b0} < {5'b0, target};
    assign wanted = 17'(cal_ratio) * 17'(RISE_PER_RATIO) * 17'd64;
    assign scaled = 21'(rise[9:0]) * 21'(trim_bound(trim_step));

    // Boundaries between codes, in 1/1024 of the code 8 current, are the geometric means of
    // adjacent codes from the pump's stage ratios 14/13, 15/13, 4/3 and 16/9. The first and
    // last lie half a step outside codes 0 and 15.
    function automatic logic [10:0] trim_bound(input logic [4:0] step);
        case (step)
            5'd0:  trim_bound = 11'd555;
            5'd1:  trim_bound = 11'd598;
            5'd2:  trim_bound = 11'd642;
            5'd3:  trim_bound = 11'd690;
            5'd4:  trim_bound = 11'd741;
            5'd5:  trim_bound = 11'd797;
            5'd6:  trim_bound = 11'd856;
            5'd7:  trim_bound = 11'd920;
            5'd8:  trim_bound = 11'd988;
            5'd9:  trim_bound = 11'd1063;
            5'd10: trim_bound = 11'd1141;
            5'd11: trim_bound = 11'd1226;
            5'd12: trim_bound = 11'd1318;
            5'd13: trim_bound = 11'd1417;
            5'd14: trim_bound = 11'd1522;
            5'd15: trim_bound = 11'd1635;
            default: trim_bound = 11'd1760;
        endcase
    endfunction

    logic trim_last, trim_pass;

    assign trim_last = trim_step == 5'd16 || rise <= 0;
    assign trim_pass = !trim_fault && rise > 0 && wanted <= scaled;

    // The comparator judges the plate against the midpoint above tap_sel, so an up probe sets
    // the stored tap k and a down probe k - 1.
    logic probe_up, probe_armed;
    logic [4:0] run_tap;
    logic [4:0] probe_tap;
    logic move_up, move_down;

    assign run_tap = tap_current[slot];
    assign probe_tap = probe_up ? run_tap : (run_tap == 5'd0 ? 5'd0 : run_tap - 5'd1);
    assign move_up = probe_up && above && run_tap != 5'd31;
    assign move_down = !probe_up && !above && run_tap != 5'd0;

    function automatic logic signed [9:0] follow(input logic signed [9:0] shift, input logic [5:0] step,
                                                 input logic up);
        logic signed [10:0] sum;
        sum = up ? 11'(shift) + $signed({5'b0, step}) : 11'(shift) - $signed({5'b0, step});
        if (sum > 11'sd496)
            follow = 10'sd496;
        else if (sum < -11'sd496)
            follow = -10'sd496;
        else
            follow = sum[9:0];
    endfunction

    // A calibration starts from the soft start or from a request while running, and its first
    // count follows at once, so the datapath takes its initial values on that edge.
    logic running;
    logic start_test, start_calibration;

    assign running = state == S_OPEN || state == S_FLOAT || state == S_RELOCK || state == S_RUN;
    assign start_test = self_test && running;
    assign start_calibration = !start_test && ((calibrate && running)
        || (state == S_SOFT && timer == 0 && tap_sel == 5'(MID_TAP) && !skip_calibration));

    // clock gates
    // The calibration's datapath is clocked only on the edges that change it, and the weight
    // divider only from a loop closure until its weights are ready.
    logic datapath_enable, datapath_clk;
    logic divider_enable, divider_clk;
    logic weight_ready;

    always_comb begin
        case (state)
            S_TEST, S_SCAN, S_SELECT, S_RATIO, S_WALK, S_GAIN_HIGH, S_GAIN_LOW, S_RISE, S_TRIM, S_STORE, S_FAIL:
                datapath_enable = 1'b1;
            S_MEASURE_WAIT:
                datapath_enable = window_done;
            default:
                datapath_enable = 1'b0;
        endcase
        if (sweep_active || judge_valid || start_test || start_calibration)
            datapath_enable = 1'b1;
    end

    assign divider_enable = state == S_FLOAT || !weight_ready;

    // The stored codes change only on a bus write, a store, the load at S_OPEN and a tracking
    // move. While a window is counted and while the loop runs, the sequencer holds still until
    // the window ends, a request arrives, the timer runs or the tap output must follow lock.
    logic store_enable, store_clk;
    logic sequencer_enable, sequencer_clk;
    logic requested, waiting, track_move;
    logic [4:0] tap_next;

    assign requested = calibrate || self_test || clear_error || ratio_write || code_write || !enable;
    assign waiting = state == S_MEASURE_WAIT || state == S_RUN;
    assign tap_next = lock ? probe_tap : run_tap;
    assign track_move = state == S_RUN && lock && window_done && probe_armed && weight_ready
                        && (move_up || move_down);

    // A new assignment made in S_MEASURE_WAIT or S_RUN needs its condition in sequencer_enable,
    // and a new write of a stored code its condition in store_enable, or the gated clock drops it.
    assign store_enable = code_write || state == S_STORE || state == S_FAIL || state == S_OPEN || track_move;
    assign sequencer_enable = !waiting || timer != 0 || window_done || requested
                              || (state == S_RUN && (tap_sel != tap_next || (!lock && probe_armed)));

    clock_gate datapath_gate (.clk(clk_ref), .enable(datapath_enable), .gated_clk(datapath_clk));
    clock_gate divider_gate (.clk(clk_ref), .enable(divider_enable), .gated_clk(divider_clk));
    clock_gate store_gate (.clk(clk_ref), .enable(store_enable), .gated_clk(store_clk));
    clock_gate sequencer_gate (.clk(clk_ref), .enable(sequencer_enable), .gated_clk(sequencer_clk));

    // The weights are worked out after each loop closure, long before the first probe is judged.
    logic [55:0] gain_bus;
    logic [41:0] weight_bus;

    for (genvar i = 0; i < 7; i++) begin : weight_lanes
        assign gain_bus[8 * i +: 8] = gain_store[i];
        assign weight[i] = weight_bus[6 * i +: 6];
    end

    weight_divider divider (
        .clk_ref(divider_clk),
        .rst_n(rst_n),
        .start(state == S_FLOAT),
        .running(selected),
        .gains(gain_bus),
        .weights(weight_bus),
        .ready(weight_ready)
    );

    logic ratio_ok;
    assign ratio_ok = ratio_data >= 4'd6 && ratio_data <= 4'd12;

    assign read_code = (read_ratio >= 4'd6 && read_ratio <= 4'd12)
                       ? {trim_store[read_ratio[2:0] - 3'd6], tap_current[read_ratio[2:0] - 3'd6],
                          band_store[read_ratio[2:0] - 3'd6]}
                       : 12'd0;

    // busy ends when the loop closes
    assign busy = state != S_OFF && state != S_RELOCK && state != S_RUN;
    assign window_valid = state == S_RUN;

    logic code_refused;
    assign code_refused = (busy && !running) || (running && code_ratio == selected);

    // calibration datapath
    always_ff @(posedge datapath_clk or negedge rst_n) begin
        if (!rst_n) begin
            measured <= '0;
            cal_slot <= '0;
            edge_index <= '0;
            scan_band <= '0;
            scan_point <= '0;
            count_low <= '0;
            count_mid <= '0;
            count_high <= '0;
            sweep_active <= 1'b0;
            sweep_band <= '0;
            sweep_slot <= '0;
            cand_tap <= '0;
            cand_pred <= '0;
            judge_valid <= 1'b0;
            judge_slot <= '0;
            judge_class <= '0;
            judge_err <= '0;
            judge_tap <= '0;
            judge_side <= 1'b0;
            walk_first <= 1'b0;
            walk_up <= 1'b0;
            walk_counted <= 1'b0;
            walk_tap <= '0;
            walk_prev_tap <= '0;
            walk_prev <= '0;
            gain_high <= '0;
            gain_low <= '0;
            rise <= '0;
            trim_step <= '0;
            trim_code <= '0;
            trim_fault <= 1'b0;
            for (int i = 0; i < 7; i++) begin
                best_class[i] <= '0;
                best_err[i] <= '1;
                best_band[i] <= '0;
                best_tap[i] <= 5'(MID_TAP);
                best_side[i] <= 1'b0;
                gain_store[i] <= '0;
            end
            for (int i = 0; i < 16; i++)
                band_edge[i] <= '0;

        end else begin
            // sweep of the last counted band, one ratio after another
            if (sweep_active) begin
                cand_tap <= cand_tap + 1'b1;
                cand_pred <= cand_pred + pred_step;
                if (cand_tap == 5'd31) begin
                    cand_pred <= pred_start;
                    sweep_slot <= sweep_slot + 1'b1;
                    if (sweep_slot == 3'd6)
                        sweep_active <= 1'b0;
                end
            end

            judge_valid <= sweep_active;
            judge_slot <= sweep_slot;
            judge_tap <= cand_tap;
            judge_err <= cand_err;
            // the target's side for the limit check, from the band's count at mid string
            judge_side <= cand_target >= count_mid;
            if (!cand_near)
                judge_class <= 2'd0;
            else if (cand_tap >= 5'(LOCK_TAP_LOW) && cand_tap <= 5'(LOCK_TAP_HIGH))
                judge_class <= 2'd2;
            else
                judge_class <= 2'd1;

            if (judge_valid && best_better) begin
                best_class[judge_slot] <= judge_class;
                best_err[judge_slot] <= judge_err;
                best_band[judge_slot] <= sweep_band;
                best_tap[judge_slot] <= judge_tap;
                best_side[judge_slot] <= judge_side;
            end

            case (state)
                S_SCAN: begin
                    case (scan_point)
                        2'd0: count_low <= measured;
                        2'd1: count_mid <= measured;
                        default: count_high <= measured;
                    endcase
                    if (scan_point == 2'd2) begin
                        scan_point <= '0;
                        scan_band <= scan_band + 1'b1;
                        sweep_active <= 1'b1;
                        sweep_band <= scan_band;
                        sweep_slot <= '0;
                        cand_tap <= '0;
                        cand_pred <= pred_start;
                    end else
                        scan_point <= scan_point + 1'b1;
                end

                S_SELECT: cal_slot <= '0;

                S_RATIO: begin
                    walk_first <= 1'b1;
                    walk_counted <= 1'b0;
                end

                S_WALK: if (!(walk_first && chosen_class == 2'd2)) begin
                    if (walk_first && !walk_counted) begin
                        walk_tap <= chosen_tap;
                        walk_counted <= 1'b1;
                    end else begin
                        walk_first <= 1'b0;
                        walk_up <= walk_dir;
                        walk_prev <= measured;
                        walk_prev_tap <= walk_tap;
                        if (walk_crossed)
                            best_tap[cal_slot] <= walk_miss <= walk_prev_miss ? walk_tap : walk_prev_tap;
                        else if (measured == target || walk_end || walk_stuck)
                            best_tap[cal_slot] <= walk_tap;
                        else
                            walk_tap <= walk_dir ? walk_tap + 5'd1 : walk_tap - 5'd1;
                    end
                end

                S_GAIN_HIGH: gain_high <= measured;

                S_GAIN_LOW: gain_low <= measured;

                S_RISE: begin
                    rise <= $signed({1'b0, measured}) - $signed({1'b0, gain_low});
                    trim_step <= '0;
                    trim_code <= '0;
                    trim_fault <= 1'b0;
                end

                // count the boundaries that the wanted current exceeds
                S_TRIM: begin
                    if (rise <= 0)
                        trim_fault <= 1'b1;
                    else if (trim_step == 5'd0)
                        trim_fault <= wanted <= scaled;
                    else if (trim_step == 5'd16)
                        trim_fault <= trim_fault || wanted > scaled;
                    else if (wanted > scaled)
                        trim_code <= trim_code + 1'b1;
                    trim_step <= trim_step + 1'b1;
                end

                S_STORE, S_FAIL: begin
                    if (state == S_STORE)
                        gain_store[cal_slot] <= gain_high - gain_low > 10'd255 ? 8'd255 : 8'(gain_high - gain_low);
                    cal_slot <= cal_slot + 1'b1;
                    edge_index <= '0;
                end

                S_TEST: begin
                    band_edge[edge_index] <= measured;
                    edge_index <= edge_index + 1'b1;
                end

                S_MEASURE_WAIT: if (window_done)
                    measured <= counted;

                default: ;
            endcase

            if (start_calibration) begin
                scan_band <= '0;
                scan_point <= '0;
            end
            if (start_test)
                edge_index <= '0;
        end
    end

    // stored codes
    always_ff @(posedge store_clk or negedge rst_n) begin
        if (!rst_n) begin
            valid <= '0;
            for (int i = 0; i < 7; i++) begin
                band_store[i] <= 3'd4;
                tap_store[i] <= 5'(MID_TAP);
                trim_store[i] <= 4'(TRIAL_CODE);
                shift_store[i] <= '0;
            end

        end else begin
            // Bus writes of codes outside a calibration. The running ratio's codes are refused,
            // because tracking would judge the running plate against the new tap.
            if (code_write && !code_refused && code_ratio >= 4'd6 && code_ratio <= 4'd12) begin
                band_store[code_ratio[2:0] - 3'd6] <= code_data[2:0];
                tap_store[code_ratio[2:0] - 3'd6] <= code_data[7:3];
                shift_store[code_ratio[2:0] - 3'd6] <= '0;
                trim_store[code_ratio[2:0] - 3'd6] <= code_data[11:8];
                valid[code_ratio[2:0] - 3'd6] <= 1'b1;
            end

            case (state)
                S_STORE: begin
                    band_store[cal_slot] <= chosen_band;
                    tap_store[cal_slot] <= chosen_tap;
                    trim_store[cal_slot] <= trim_code;
                    shift_store[cal_slot] <= '0;
                    valid[cal_slot] <= 1'b1;
                end

                S_FAIL: valid[cal_slot] <= 1'b0;

                S_OPEN: begin
                    tap_store[slot] <= run_tap;
                    shift_store[slot] <= '0;
                end

                S_RUN: if (track_move) begin
                    tap_store[slot] <= move_up ? run_tap + 5'd1 : run_tap - 5'd1;
                    for (int i = 0; i < 7; i++)
                        if (i != int'(slot) && valid[i])
                            shift_store[i] <= follow(shift_store[i], weight[i], move_up);
                end

                default: ;
            endcase
        end
    end

    // sequencer
    always_ff @(posedge sequencer_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_OFF;
            resume <= S_OFF;
            timer <= '0;
            test_only <= 1'b0;
            en_bias <= 1'b0;
            en_reg <= 1'b0;
            en_cp <= 1'b0;
            trim <= 4'(TRIAL_CODE);
            tap_sel <= '0;
            tap_en <= 1'b0;
            preset <= 1'b0;
            band <= '0;
            ratio <= 4'd6;
            restart <= 1'b1;
            pfd_hold <= 1'b1;
            window_abort <= 1'b1;
            count_valid <= 1'b0;
            closed <= 1'b0;
            cal_error <= 1'b0;
            refused <= 1'b0;
            selected <= 4'd6;
            measure_preset <= 1'b1;
            probe_up <= 1'b0;
            probe_armed <= 1'b0;
            test_done <= 1'b0;

        end else begin
            if (timer != 0)
                timer <= timer - 1'b1;

            if (clear_error) begin
                cal_error <= 1'b0;
                refused <= 1'b0;
            end

            if (code_write && code_refused)
                refused <= 1'b1;

            case (state)
                S_OFF: begin
                    en_bias <= 1'b0;
                    en_reg <= 1'b0;
                    en_cp <= 1'b0;
                    tap_en <= 1'b0;
                    preset <= 1'b0;
                    restart <= 1'b1;
                    pfd_hold <= 1'b1;
                    window_abort <= 1'b1;
                    closed <= 1'b0;
                    if (enable) begin
                        en_bias <= 1'b1;
                        timer <= 9'(BIAS_CYCLES);
                        state <= S_BIAS;
                    end
                end

                // soft start
                S_BIAS: if (timer == 0) begin
                    en_reg <= 1'b1;
                    tap_en <= 1'b1;
                    tap_sel <= '0;
                    timer <= 9'(TAP_LEAD_CYCLES);
                    state <= S_TAP_LEAD;
                end

                S_TAP_LEAD: if (timer == 0) begin
                    preset <= 1'b1;
                    timer <= 9'(SOFT_STEP_CYCLES);
                    state <= S_SOFT;
                end

                S_SOFT: if (timer == 0) begin
                    if (tap_sel == 5'(MID_TAP)) begin
                        en_cp <= 1'b1;
                        if (skip_calibration) begin
                            timer <= 9'(PRESET_CYCLES);
                            state <= S_OPEN;
                        end else begin
                            test_done <= 1'b0;
                            test_only <= 1'b0;
                            band <= '0;
                            tap_sel <= scan_tap(2'd0);
                            measure_preset <= 1'b1;
                            resume <= S_SCAN;
                            timer <= 9'(SETTLE_CYCLES);
                            state <= S_MEASURE_SETTLE;
                        end
                    end else begin
                        tap_sel <= tap_sel + 1'b1;
                        timer <= 9'(SOFT_STEP_CYCLES);
                    end
                end

                // every band at three taps
                S_SCAN: begin
                    if (scan_point == 2'd2 && scan_band == 3'd7)
                        state <= S_SELECT;
                    else begin
                        if (scan_point == 2'd2) begin
                            band <= scan_band + 1'b1;
                            tap_sel <= scan_tap(2'd0);
                        end else
                            tap_sel <= scan_tap(scan_point + 1'b1);
                        measure_preset <= 1'b1;
                        resume <= S_SCAN;
                        timer <= 9'(SETTLE_CYCLES);
                        state <= S_MEASURE_SETTLE;
                    end
                end

                // the last band's sweep
                S_SELECT: if (!sweep_active && !judge_valid)
                    state <= S_RATIO;

                S_RATIO: state <= S_WALK;

                // A pair outside the window, or no crossing at all, is counted tap by tap from
                // its prediction until the count crosses the target.
                S_WALK: begin
                    if (walk_first && chosen_class == 2'd2)
                        state <= S_LIMIT;
                    else if (walk_first && !walk_counted) begin
                        band <= chosen_band;
                        tap_sel <= chosen_tap;
                        resume <= S_WALK;
                        timer <= 9'(SETTLE_CYCLES);
                        state <= S_MEASURE_SETTLE;
                    end else if (walk_crossed || measured == target || walk_end || walk_stuck)
                        state <= S_LIMIT;
                    else begin
                        tap_sel <= walk_dir ? walk_tap + 5'd1 : walk_tap - 5'd1;
                        resume <= S_WALK;
                        timer <= 9'(SETTLE_CYCLES);
                        state <= S_MEASURE_SETTLE;
                    end
                end

                // The target's side is taken from the band's count at mid string, because a
                // prediction extrapolated far beyond T12 to T20 can fall on the wrong side.
                S_LIMIT: begin
                    band <= chosen_band;
                    tap_sel <= chosen_side ? 5'd31 : 5'd0;
                    resume <= S_LIMIT_CHECK;
                    timer <= 9'(SETTLE_CYCLES);
                    state <= S_MEASURE_SETTLE;
                end

                S_LIMIT_CHECK: begin
                    if (measured == 0 || (chosen_side ? measured < target : measured > target))
                        state <= S_FAIL;
                    else begin
                        tap_sel <= gain_tap_low + 5'd4;
                        resume <= S_GAIN_HIGH;
                        timer <= 9'(SETTLE_CYCLES);
                        state <= S_MEASURE_SETTLE;
                    end
                end

                // ring gain over four taps
                S_GAIN_HIGH: begin
                    tap_sel <= gain_tap_low;
                    resume <= S_GAIN_LOW;
                    timer <= 9'(SETTLE_CYCLES);
                    state <= S_MEASURE_SETTLE;
                end

                S_GAIN_LOW: begin
                    if (gain_short)
                        state <= S_FAIL;
                    else begin
                        trim <= 4'(TRIAL_CODE);
                        preset <= 1'b0;
                        pfd_hold <= 1'b0;
                        timer <= 9'(CHARGE_CYCLES);
                        state <= S_CHARGE;
                    end
                end

                // The detector's reset falls on the next falling edge and the next reference edge
                // sets up. The pump is switched off CHARGE_CYCLES edges later, half a cycle before
                // the reset returns, so it charges for exactly CHARGE_CYCLES reference periods.
                S_CHARGE: if (timer == 0) begin
                    en_cp <= 1'b0;
                    pfd_hold <= 1'b1;
                    measure_preset <= 1'b0;
                    resume <= S_RISE;
                    timer <= 9'(SETTLE_CYCLES);
                    state <= S_MEASURE_SETTLE;
                end

                S_RISE: begin
                    en_cp <= 1'b1;
                    measure_preset <= 1'b1;
                    state <= S_TRIM;
                end

                S_TRIM: if (trim_last) begin
                    if (trim_pass)
                        state <= S_STORE;
                    else
                        state <= S_FAIL;
                end

                S_STORE, S_FAIL: begin
                    if (state == S_FAIL)
                        cal_error <= 1'b1;
                    measure_preset <= 1'b1;
                    if (cal_slot == 3'd6) begin
                        band <= '0;
                        tap_sel <= '0;
                        resume <= S_TEST;
                        timer <= 9'(SETTLE_CYCLES);
                        state <= S_MEASURE_SETTLE;
                    end else
                        state <= S_RATIO;
                end

                // load the stored codes and preset with the loop open
                S_OPEN: begin
                    closed <= 1'b0;
                    restart <= 1'b1;
                    pfd_hold <= 1'b1;
                    window_abort <= 1'b1;
                    en_cp <= 1'b1;
                    tap_en <= 1'b1;
                    preset <= 1'b1;
                    ratio <= selected;
                    band <= band_store[slot];
                    tap_sel <= run_tap;
                    trim <= trim_store[slot];
                    probe_armed <= 1'b0;
                    if (timer == 0) begin
                        preset <= 1'b0;
                        timer <= 9'(FLOAT_CYCLES);
                        state <= S_FLOAT;
                    end
                end

                // preset off with the loop still open
                S_FLOAT: if (timer == 0) begin
                    restart <= 1'b0;
                    pfd_hold <= 1'b0;
                    closed <= 1'b1;
                    timer <= 9'(LOCK_WAIT_CYCLES);
                    state <= S_RELOCK;
                end

                // the first window starts at lock
                S_RELOCK: if (lock || timer == 0) begin
                    window_abort <= 1'b0;
                    state <= S_RUN;
                end

                S_RUN: begin
                    if (window_done)
                        count_valid <= 1'b1;
                    tap_sel <= tap_next;
                    if (!lock)
                        probe_armed <= 1'b0;
                    else if (window_done) begin
                        probe_armed <= 1'b1;
                        if (probe_armed && weight_ready)
                            probe_up <= !probe_up;
                    end
                end

                // every band at both control limits, band 0 first
                S_TEST: begin
                    if (edge_index == 4'd15) begin
                        if (test_only)
                            test_done <= 1'b1;
                        timer <= 9'(PRESET_CYCLES);
                        state <= S_OPEN;
                    end else begin
                        band <= edge_index[3:1] + {2'b0, edge_index[0]};
                        tap_sel <= edge_index[0] ? 5'd0 : 5'd31;
                        resume <= S_TEST;
                        timer <= 9'(SETTLE_CYCLES);
                        state <= S_MEASURE_SETTLE;
                    end
                end

                // count one window at the present band and tap
                S_MEASURE_SETTLE: begin
                    preset <= measure_preset;
                    window_abort <= 1'b1;
                    if (timer == 0) begin
                        window_abort <= 1'b0;
                        state <= S_MEASURE_WAIT;
                    end
                end

                S_MEASURE_WAIT: if (window_done) begin
                    window_abort <= 1'b1;
                    state <= resume;
                end

                default: state <= S_OFF;
            endcase

            // requests that override the sequence
            if (ratio_write) begin
                if (state == S_OFF && ratio_ok) begin
                    selected <= ratio_data;
                    refused <= 1'b0;
                end else if (running && ratio_ok && valid[ratio_data[2:0] - 3'd6]) begin
                    selected <= ratio_data;
                    refused <= 1'b0;
                    window_abort <= 1'b1;
                    count_valid <= 1'b0;
                    closed <= 1'b0;
                    restart <= 1'b1;
                    pfd_hold <= 1'b1;
                    timer <= 9'(PRESET_CYCLES);
                    state <= S_OPEN;
                end else begin
                    refused <= 1'b1;
                    if (running && ratio_ok)
                        cal_error <= 1'b1;
                end
            end

            if (calibrate) begin
                if (running) begin
                    test_done <= 1'b0;
                    test_only <= 1'b0;
                    window_abort <= 1'b1;
                    count_valid <= 1'b0;
                    closed <= 1'b0;
                    restart <= 1'b1;
                    pfd_hold <= 1'b1;
                    preset <= 1'b1;
                    band <= '0;
                    tap_sel <= scan_tap(2'd0);
                    measure_preset <= 1'b1;
                    resume <= S_SCAN;
                    timer <= 9'(SETTLE_CYCLES);
                    state <= S_MEASURE_SETTLE;
                end else
                    refused <= 1'b1;
            end

            if (self_test) begin
                if (running) begin
                    test_done <= 1'b0;
                    test_only <= 1'b1;
                    window_abort <= 1'b1;
                    count_valid <= 1'b0;
                    closed <= 1'b0;
                    restart <= 1'b1;
                    pfd_hold <= 1'b1;
                    band <= '0;
                    tap_sel <= '0;
                    measure_preset <= 1'b1;
                    resume <= S_TEST;
                    timer <= 9'(SETTLE_CYCLES);
                    state <= S_MEASURE_SETTLE;
                end else
                    refused <= 1'b1;
            end

            if (!enable) begin
                count_valid <= 1'b0;
                state <= S_OFF;
            end
        end
    end

endmodule
