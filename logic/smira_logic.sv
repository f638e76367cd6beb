// Smira calibration logic

module smira_logic #(
    parameter int IDLE_CYCLES = 16,
    parameter int PRECHARGE_CYCLES = 100,
    parameter int SEARCH_SETTLE = 16,
    parameter int SEARCH_COUNT = 32,
    parameter int GAIN_SETTLE = 32,
    parameter int GAIN_COUNT = 256,
    parameter int READ_DELAY = 3,
    parameter int FORCE_CYCLES = 50,
    parameter int ACQUIRE_CYCLES = 300,
    parameter int LOCK_CYCLES = 64,
    parameter int LOSS_CYCLES = 4,
    parameter int WATCHDOG_CYCLES = 2000
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    // analog status
    input  logic        phase_ok,
    input  logic [11:0] q,

    // register port
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0]  reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [7:0]  reg_rdata,

    // analog controls
    output logic [4:0]  band,
    output logic [4:0]  trim,
    output logic        en,
    output logic        force_en,
    output logic [1:0]  force_sel,
    output logic        precharge,
    output logic        cal,
    output logic        gate,
    output logic [2:0]  s,

    // flags
    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);

    typedef enum logic [3:0] {
        IDLE,
        PRECHARGE,
        SEARCH,
        CHOOSE,
        END_BAND,
        GAIN_LOW,
        GAIN_HIGH,
        TRIM,
        ACQUIRE,
        TRACK,
        FAIL,
        MANUAL
    } state_t;

    localparam logic [1:0] FORCE_MID = 2'b00;
    localparam logic [1:0] FORCE_LOW = 2'b01;
    localparam logic [1:0] FORCE_HIGH = 2'b10;

    // Count window of one measurement: settle, gate open, wait, then read
    localparam int SEARCH_STEP = SEARCH_SETTLE + SEARCH_COUNT + READ_DELAY;
    localparam int GAIN_STEP = GAIN_SETTLE + GAIN_COUNT + READ_DELAY;

    // Keep I_cp x K_vco / N at 1330 uA MHz/V. With K_vco = difference x 100 MHz / (64 x 0.4 V)
    // and I_cp = 15 uA x 1.097^k the ideal code meets difference x 1.097^k = 22.699 x N.
    // threshold(j) is 256 x 1.097^(j - 0.5), so code j is taken when difference x threshold(j)
    // is below the goal, which puts every decision at the geometric midpoint of two codes.
    localparam int TARGET_PER_N = 5811;  // 256 x 22.699
    localparam int TRIM_LAST = 20;
    function automatic logic [10:0] threshold(input int j);
        case (j)
            0: return 11'd244;
            1: return 11'd268;
            2: return 11'd294;
            3: return 11'd323;
            4: return 11'd354;
            5: return 11'd388;
            6: return 11'd426;
            7: return 11'd467;
            8: return 11'd513;
            9: return 11'd562;
            10: return 11'd617;
            11: return 11'd677;
            12: return 11'd742;
            13: return 11'd814;
            14: return 11'd893;
            15: return 11'd980;
            16: return 11'd1075;
            17: return 11'd1179;
            18: return 11'd1294;
            19: return 11'd1419;
            20: return 11'd1557;
            21: return 11'd1708;
            default: return 11'd0;
        endcase
    endfunction

    state_t      state, state_next;
    logic [11:0] cycle, cycle_next;
    logic [11:0] watchdog, watchdog_next;
    logic        watchdog_on, watchdog_on_next;

    // registers
    logic [2:0] n_minus_20, n_minus_20_next;
    logic       auto_relock, auto_relock_next;
    logic       manual;
    logic [4:0] band_reg, band_reg_next;
    logic [4:0] trim_reg, trim_reg_next;

    // calibration results
    logic [4:0]  band_cal, band_cal_next;
    logic [4:0]  trim_cal, trim_cal_next;
    logic [4:0]  trial, trial_next;
    logic [2:0]  bit_index, bit_index_next;
    logic [11:0] count_base, count_base_next;
    logic [11:0] count_fast, count_fast_next;
    logic [11:0] count_slow, count_slow_next;
    logic        fast_seen, fast_seen_next;
    logic [11:0] count_low, count_low_next;
    logic [15:0] gain_diff, gain_diff_next;

    // lock detector and flags
    logic [6:0] ok_run, ok_run_next;
    logic [2:0] bad_run, bad_run_next;
    logic       lock_next, lol_next, cal_fail_next;

    // register writes
    wire write_ctrl = reg_we && reg_addr == 4'd0;
    wire write_band = reg_we && reg_addr == 4'd1;
    wire write_trim = reg_we && reg_addr == 4'd2;
    wire write_status = reg_we && reg_addr == 4'd3;
    wire n_valid = reg_wdata[2:0] <= 3'd4;
    wire n_change = write_ctrl && n_valid && reg_wdata[2:0] != n_minus_20;
    wire manual_next = write_ctrl ? reg_wdata[5] : manual;
    wire leave_manual = manual && !manual_next;
    wire restart_request = (write_ctrl && reg_wdata[3]) || leave_manual || n_change;
    wire relock_request = state == TRACK && lock && auto_relock && !phase_ok
                          && bad_run == 3'(LOSS_CYCLES - 1);

    // count since the gate opened
    wire [11:0] count_now = q - count_base;
    wire [7:0]  target = 8'd8 * {5'd0, n_minus_20} + 8'd160;
    wire        too_fast = count_now > 12'(target);
    wire [4:0]  kept = too_fast ? trial : trial & ~(5'd1 << bit_index);

    // nearer of two counts to the target
    function automatic logic fast_is_nearer(input logic [11:0] fast, input logic [11:0] slow,
                                            input logic [7:0] goal);
        logic [11:0] above;
        logic [11:0] below;
        above = fast - 12'(goal);
        below = 12'(goal) - slow;
        return above <= below;
    endfunction

    // One product a cycle in the trim state, against the goal 5811 x N
    logic [4:0] trim_pick, trim_pick_next;
    logic       trim_low_limit, trim_low_limit_next;
    logic       trim_high_limit, trim_high_limit_next;
    wire [4:0]  trim_step = cycle[4:0];
    wire [22:0] trim_product = 23'(gain_diff[11:0]) * 23'(threshold(32'(trim_step)));
    wire [22:0] trim_goal = 23'(TARGET_PER_N) * (23'd20 + 23'(n_minus_20));
    wire        trim_out_of_range = gain_diff[15] || gain_diff == 16'd0 || gain_diff[14:12] != 3'd0
                                    || trim_low_limit || trim_high_limit;

    // reset release on the reference clock
    logic [1:0] rst_sync;
    wire reset_n = rst_sync[1];
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            rst_sync <= 2'b00;
        else
            rst_sync <= {rst_sync[0], 1'b1};
    end

    // next state of the sequencer
    always_comb begin
        state_next = state;
        cycle_next = cycle + 12'd1;
        watchdog_next = watchdog;
        watchdog_on_next = watchdog_on;
        n_minus_20_next = n_minus_20;
        auto_relock_next = auto_relock;
        band_reg_next = band_reg;
        trim_reg_next = trim_reg;
        band_cal_next = band_cal;
        trim_cal_next = trim_cal;
        trial_next = trial;
        bit_index_next = bit_index;
        count_base_next = count_base;
        count_fast_next = count_fast;
        count_slow_next = count_slow;
        fast_seen_next = fast_seen;
        count_low_next = count_low;
        gain_diff_next = gain_diff;
        trim_pick_next = trim_pick;
        trim_low_limit_next = trim_low_limit;
        trim_high_limit_next = trim_high_limit;
        ok_run_next = ok_run;
        bad_run_next = bad_run;
        lock_next = lock;
        lol_next = lol;
        cal_fail_next = cal_fail;

        // register block
        if (write_ctrl) begin
            if (n_valid)
                n_minus_20_next = reg_wdata[2:0];
            auto_relock_next = reg_wdata[4];
        end
        if (write_band)
            band_reg_next = reg_wdata[4:0];
        if (write_trim)
            trim_reg_next = reg_wdata[4:0];
        if (write_status && reg_wdata[1])
            lol_next = 1'b0;

        // lock detector
        if (state == TRACK || state == MANUAL) begin
            if (phase_ok) begin
                bad_run_next = '0;
                if (!lock) begin
                    ok_run_next = ok_run + 7'd1;
                    if (ok_run == 7'(LOCK_CYCLES - 1)) begin
                        lock_next = 1'b1;
                        watchdog_on_next = 1'b0;
                    end
                end
            end else begin
                ok_run_next = '0;
                if (lock) begin
                    bad_run_next = bad_run + 3'd1;
                    if (bad_run == 3'(LOSS_CYCLES - 1)) begin
                        lock_next = 1'b0;
                        lol_next = 1'b1;
                        bad_run_next = '0;
                    end
                end
            end
        end else begin
            ok_run_next = '0;
            bad_run_next = '0;
            lock_next = 1'b0;
        end

        case (state)
            IDLE: begin
                if (cycle == 12'(IDLE_CYCLES - 1)) begin
                    state_next = PRECHARGE;
                    cycle_next = '0;
                end
            end

            PRECHARGE: begin
                trial_next = 5'd16;
                bit_index_next = 3'd4;
                fast_seen_next = 1'b0;
                if (cycle == 12'(PRECHARGE_CYCLES - 1)) begin
                    state_next = SEARCH;
                    cycle_next = '0;
                end
            end

            // binary steps from the top bit, keeping a bit while the ring is too fast
            SEARCH: begin
                if (cycle == 12'(SEARCH_SETTLE - 1))
                    count_base_next = q;
                if (cycle == 12'(SEARCH_STEP - 1)) begin
                    cycle_next = '0;
                    if (too_fast) begin
                        count_fast_next = count_now;
                        fast_seen_next = 1'b1;
                    end else begin
                        count_slow_next = count_now;
                    end
                    band_cal_next = kept;
                    if (bit_index == 3'd0) begin
                        state_next = CHOOSE;
                    end else begin
                        bit_index_next = bit_index - 3'd1;
                        trial_next = kept | (5'd1 << (bit_index - 3'd1));
                    end
                end
            end

            // keep c or c + 1, counting band 0 when the search ended there, or check band 31
            CHOOSE: begin
                if (fast_seen) begin
                    if (band_cal == 5'd31) begin
                        state_next = END_BAND;
                    end else begin
                        if (!fast_is_nearer(count_fast, count_slow, target))
                            band_cal_next = band_cal + 5'd1;
                        state_next = GAIN_LOW;
                    end
                    cycle_next = '0;
                end else begin
                    if (cycle == 12'(SEARCH_SETTLE - 1))
                        count_base_next = q;
                    if (cycle == 12'(SEARCH_STEP - 1)) begin
                        cycle_next = '0;
                        if (count_now < 12'(target)) begin
                            state_next = END_BAND;
                        end else begin
                            if (!fast_is_nearer(count_now, count_slow, target))
                                band_cal_next = 5'd1;
                            state_next = GAIN_LOW;
                        end
                    end
                end
            end

            // Count band 31 (fast at vmid) or band 0 (slow) again at the force tap toward the
            // target, and keep it when its fine range reaches the target.
            END_BAND: begin
                if (cycle == 12'(SEARCH_SETTLE - 1))
                    count_base_next = q;
                if (cycle == 12'(SEARCH_STEP - 1)) begin
                    cycle_next = '0;
                    if (band_cal == 5'd0 ? count_now < 12'(target) : too_fast) begin
                        cal_fail_next = 1'b1;
                        state_next = FAIL;
                    end else begin
                        state_next = GAIN_LOW;
                    end
                end
            end

            GAIN_LOW: begin
                if (cycle == 12'(GAIN_SETTLE - 1))
                    count_base_next = q;
                if (cycle == 12'(GAIN_STEP - 1)) begin
                    count_low_next = count_now;
                    state_next = GAIN_HIGH;
                    cycle_next = '0;
                end
            end

            GAIN_HIGH: begin
                if (cycle == 12'(GAIN_SETTLE - 1))
                    count_base_next = q;
                if (cycle == 12'(GAIN_STEP - 1)) begin
                    gain_diff_next = 16'(count_now) - 16'(count_low);
                    state_next = TRIM;
                    cycle_next = '0;
                end
            end

            // codes 1 to 20 below the goal, and the range limits at -0.5 and 20.5
            TRIM: begin
                if (trim_step == 5'd0) begin
                    trim_pick_next = 5'd0;
                    trim_low_limit_next = trim_product > trim_goal;
                end else if (trim_step <= 5'(TRIM_LAST)) begin
                    if (trim_product < trim_goal)
                        trim_pick_next = trim_step;
                end else if (trim_step == 5'(TRIM_LAST + 1)) begin
                    trim_high_limit_next = trim_product < trim_goal;
                end else begin
                    if (trim_out_of_range) begin
                        cal_fail_next = 1'b1;
                        state_next = FAIL;
                    end else begin
                        trim_cal_next = trim_pick;
                        state_next = ACQUIRE;
                    end
                    cycle_next = '0;
                end
            end

            ACQUIRE: begin
                if (cycle == 12'(ACQUIRE_CYCLES - 1)) begin
                    state_next = TRACK;
                    cycle_next = '0;
                end
            end

            default: ;
        endcase

        // watchdog from reset release or restart until lock
        if (watchdog_on && !lock && state != FAIL && state != MANUAL) begin
            watchdog_next = watchdog + 12'd1;
            if (watchdog == 12'(WATCHDOG_CYCLES - 1)) begin
                cal_fail_next = 1'b1;
                watchdog_on_next = 1'b0;
                state_next = FAIL;
            end
        end

        // mode changes
        if (manual_next) begin
            if (state != MANUAL) begin
                state_next = MANUAL;
                cycle_next = '0;
                cal_fail_next = 1'b0;
                watchdog_on_next = 1'b0;
            end
        end else if (restart_request || relock_request) begin
            if (state != IDLE) begin
                state_next = PRECHARGE;
                cycle_next = '0;
            end
            watchdog_next = '0;
            watchdog_on_next = 1'b1;
            cal_fail_next = 1'b0;
        end
    end

    // sequencer registers
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            cycle <= '0;
            watchdog <= '0;
            watchdog_on <= 1'b1;
            n_minus_20 <= 3'd0;
            auto_relock <= 1'b0;
            manual <= 1'b0;
            band_reg <= 5'd16;
            trim_reg <= 5'd10;
            band_cal <= 5'd16;
            trim_cal <= 5'd10;
            trial <= 5'd16;
            bit_index <= 3'd4;
            count_base <= '0;
            count_fast <= '0;
            count_slow <= '0;
            fast_seen <= 1'b0;
            count_low <= '0;
            gain_diff <= '0;
            trim_pick <= 5'd0;
            trim_low_limit <= 1'b0;
            trim_high_limit <= 1'b0;
            ok_run <= '0;
            bad_run <= '0;
            lock <= 1'b0;
            lol <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            state <= state_next;
            cycle <= cycle_next;
            watchdog <= watchdog_next;
            watchdog_on <= watchdog_on_next;
            n_minus_20 <= n_minus_20_next;
            auto_relock <= auto_relock_next;
            manual <= manual_next;
            band_reg <= band_reg_next;
            trim_reg <= trim_reg_next;
            band_cal <= band_cal_next;
            trim_cal <= trim_cal_next;
            trial <= trial_next;
            bit_index <= bit_index_next;
            count_base <= count_base_next;
            count_fast <= count_fast_next;
            count_slow <= count_slow_next;
            fast_seen <= fast_seen_next;
            count_low <= count_low_next;
            gain_diff <= gain_diff_next;
            trim_pick <= trim_pick_next;
            trim_low_limit <= trim_low_limit_next;
            trim_high_limit <= trim_high_limit_next;
            ok_run <= ok_run_next;
            bad_run <= bad_run_next;
            lock <= lock_next;
            lol <= lol_next;
            cal_fail <= cal_fail_next;
        end
    end

    // Decode the analog controls from the next state and register them, so that each
    // leaves a flip-flop on the edge that starts its state, with no decode glitch.
    logic [4:0] band_next;
    logic [4:0] trim_next;
    logic       en_next, force_en_next, precharge_next, cal_next, gate_next;
    logic [1:0] force_sel_next;
    always_comb begin
        band_next = band_cal_next;
        trim_next = trim_cal_next;
        en_next = 1'b0;
        force_en_next = 1'b1;
        force_sel_next = FORCE_MID;
        precharge_next = 1'b0;
        cal_next = 1'b0;
        gate_next = 1'b0;
        case (state_next)
            IDLE: begin
                band_next = band_reg_next;
                trim_next = trim_reg_next;
                force_en_next = 1'b0;
            end
            PRECHARGE, TRIM: begin
                if (state_next == PRECHARGE)
                    band_next = 5'd16;
                precharge_next = 1'b1;
                cal_next = 1'b1;
            end
            SEARCH, CHOOSE, END_BAND: begin
                if (state_next == SEARCH)
                    band_next = trial_next;
                // band 31 slows toward the target at vmid - 0.2 V, band 0 speeds up at vmid + 0.2 V
                if (state_next == END_BAND)
                    force_sel_next = band_cal_next == 5'd0 ? FORCE_HIGH : FORCE_LOW;
                precharge_next = 1'b1;
                cal_next = 1'b1;
                gate_next = cycle_next >= 12'(SEARCH_SETTLE) && cycle_next < 12'(SEARCH_SETTLE + SEARCH_COUNT)
                            && !(state_next == CHOOSE && fast_seen_next);
            end
            GAIN_LOW, GAIN_HIGH: begin
                precharge_next = 1'b1;
                cal_next = 1'b1;
                force_sel_next = state_next == GAIN_LOW ? FORCE_LOW : FORCE_HIGH;
                gate_next = cycle_next >= 12'(GAIN_SETTLE) && cycle_next < 12'(GAIN_SETTLE + GAIN_COUNT);
            end
            ACQUIRE: begin
                force_en_next = cycle_next < 12'(FORCE_CYCLES);
                en_next = cycle_next >= 12'(FORCE_CYCLES);
            end
            TRACK: begin
                force_en_next = 1'b0;
                en_next = 1'b1;
            end
            MANUAL: begin
                band_next = band_reg_next;
                trim_next = trim_reg_next;
                force_en_next = 1'b0;
                en_next = 1'b1;
            end
            default: ;
        endcase
    end

    // control registers
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            band <= 5'd16;
            trim <= 5'd10;
            en <= 1'b0;
            force_en <= 1'b0;
            force_sel <= FORCE_MID;
            precharge <= 1'b0;
            cal <= 1'b0;
            gate <= 1'b0;
        end else begin
            band <= band_next;
            trim <= trim_next;
            en <= en_next;
            force_en <= force_en_next;
            force_sel <= force_sel_next;
            precharge <= precharge_next;
            cal <= cal_next;
            gate <= gate_next;
        end
    end

    assign s = n_minus_20;

    // register read
    wire busy = state != TRACK && state != FAIL && state != MANUAL;
    always_comb begin
        case (reg_addr)
            4'd0: reg_rdata = {2'b00, manual, auto_relock, 1'b0, n_minus_20};
            4'd1: reg_rdata = {3'b000, band};
            4'd2: reg_rdata = {3'b000, trim};
            4'd3: reg_rdata = {4'b0000, busy, cal_fail, lol, lock};
            4'd4: reg_rdata = gain_diff[7:0];
            4'd5: reg_rdata = gain_diff[15:8];
            default: reg_rdata = 8'h00;
        endcase
    end

endmodule
