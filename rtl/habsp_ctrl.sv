// habsp_ctrl: Habsp PLL control logic, clocked by REF
//
// A sequencer brings up the bias and the ring, finds the band by counting
// DIVM against REF in a binary search, then closes the loop in the fast gear
// and drops to the normal gear once frequency and phase are acquired. It
// watches LOCKWIN and the DIVM count for lock and loss of lock, restarts the
// search on a failure and gives up with CAL_FAIL on the second failure in a
// row, unless LOCKED held for 4,096 cycles in between. DIVM is counted by a
// Gray counter in its own clock domain and read here through two-flop
// synchronisers.
`timescale 1ns / 1ps

module habsp_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        reg_write,
    input  logic [1:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    input  logic        divm,
    input  logic        lockwin,

    output logic        bias_en,
    output logic        vco_en,
    output logic        pump_en,
    output logic        div_rstb,
    output logic        pre,
    output logic        gear,
    output logic [3:0]  band,
    output logic [3:0]  m,
    output logic        lock,
    output logic        cal_fail
);

    // State codes, as read in STATUS
    localparam logic [2:0] STATE_RESET   = 3'd0;
    localparam logic [2:0] STATE_BIAS    = 3'd1;
    localparam logic [2:0] STATE_START   = 3'd2;
    localparam logic [2:0] STATE_SEARCH  = 3'd3;
    localparam logic [2:0] STATE_ACQUIRE = 3'd4;
    localparam logic [2:0] STATE_TRACK   = 3'd5;
    localparam logic [2:0] STATE_LOCKED  = 3'd6;
    localparam logic [2:0] STATE_FAIL    = 3'd7;

    // Search phases
    localparam logic [1:0] SEARCH_TRIAL  = 2'd0;
    localparam logic [1:0] SEARCH_EXTRA  = 2'd1;
    localparam logic [1:0] SEARCH_DECIDE = 2'd2;

    // Register addresses
    localparam logic [1:0] ADDR_CTRL   = 2'd0;
    localparam logic [1:0] ADDR_DIVIDE = 2'd1;
    localparam logic [1:0] ADDR_STATUS = 2'd2;
    localparam logic [1:0] ADDR_COUNT  = 2'd3;

    // Timing in REF cycles
    localparam int BIAS_CYCLES            = 64;
    localparam int START_CYCLES           = 32;
    localparam int SEARCH_SETTLE_CYCLES   = 8;
    localparam int SEARCH_COUNT_CYCLES    = 64;
    localparam int TRACK_WINDOW_CYCLES    = 64;
    localparam int ACQUIRE_LOCKWIN_CYCLES = 8;
    localparam int LOCK_LOCKWIN_CYCLES    = 32;
    localparam int UNLOCK_LOCKWIN_CYCLES  = 4;
    localparam int TIMEOUT_CYCLES         = 256;
    localparam int RECOVERY_CYCLES        = 4096;

    // The first ACQUIRE window opens on the DIVM count sampled one REF cycle
    // after the divider release, so the restart of the divider is left out.
    localparam int ACQUIRE_START_CYCLE    = 4;

    // Counts on frequency: two DIVM edges per REF cycle
    localparam logic [9:0] SEARCH_TARGET  = 10'd128;
    localparam logic [9:0] ACQUIRE_TARGET = 10'd64;
    localparam logic [9:0] TRACK_TARGET   = 10'd128;
    localparam logic [9:0] TRACK_MISS     = 10'd2;

    localparam logic [3:0] START_BAND   = 4'd8;
    localparam logic [3:0] RESET_DIVIDE = 4'd9;

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // DIVM counter
    //
    // The counter is held in reset with the divider, because DIVM is only
    // defined while the ring runs. The divider holds DIVM low in reset, and its
    // first DIVM rise comes two to four VCO periods after the first CK edge
    // that takes the release, so the release cannot race a counter edge.
    logic       divm_reset_n;
    logic [9:0] divm_count;
    logic [9:0] divm_count_next;
    logic [9:0] divm_gray;

    assign divm_reset_n    = rst_n & div_rstb;
    assign divm_count_next = divm_count + 10'd1;

    // The Gray value comes straight from flops, so at most one bit of the
    // crossing bus moves per DIVM edge.
    always_ff @(posedge divm or negedge divm_reset_n) begin
        if (!divm_reset_n) begin
            divm_count <= 10'd0;
            divm_gray  <= 10'd0;
        end else begin
            divm_count <= divm_count_next;
            divm_gray  <= divm_count_next ^ (divm_count_next >> 1);
        end
    end

    // Synchronisers into the REF domain
    logic [9:0] divm_gray_meta;
    logic [9:0] divm_gray_sync;
    logic       lockwin_meta;
    logic       lockwin_sync;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            divm_gray_meta <= 10'd0;
            divm_gray_sync <= 10'd0;
            lockwin_meta   <= 1'b0;
            lockwin_sync   <= 1'b0;
        end else begin
            divm_gray_meta <= divm_gray;
            divm_gray_sync <= divm_gray_meta;
            lockwin_meta   <= lockwin;
            lockwin_sync   <= lockwin_meta;
        end
    end

    // Gray to binary
    logic [9:0] divm_binary;

    always_comb begin
        for (int i = 0; i < 10; i++) divm_binary[i] = ^(divm_gray_sync >> i);
    end

    // Registers
    logic       ctrl_enable;
    logic       ctrl_fast_gear_disable;
    logic       ctrl_band_override;
    logic [3:0] ctrl_override_band;
    logic [3:0] divide;
    logic       divide_error;

    logic [2:0] state;
    logic [11:0] state_timer;
    logic [6:0] window_timer;
    logic       failed_once;
    logic       window_missed;

    logic [9:0] divm_total;
    logic [9:0] count_base;
    logic [9:0] count_last;

    logic [5:0] lockwin_high_cycles;
    logic [2:0] lockwin_low_cycles;

    logic [1:0] search_phase;
    logic [3:0] search_bit;
    logic [3:0] search_result;
    logic [9:0] lower_count;
    logic       lower_valid;
    logic [9:0] previous_lower_count;
    logic [9:0] upper_count;
    logic       upper_valid;

    // Register writes
    logic write_ctrl;
    logic write_divide;
    logic divide_value_ok;

    logic       wdata_enable;
    logic       wdata_fast_gear_disable;
    logic       wdata_band_override;
    logic [3:0] wdata_override_band;
    logic [3:0] wdata_divide;

    assign write_ctrl      = reg_write && reg_addr == ADDR_CTRL;
    assign write_divide    = reg_write && reg_addr == ADDR_DIVIDE;
    assign divide_value_ok = reg_wdata >= 16'd6 && reg_wdata <= 16'd9;

    // Field selects are kept out of the always_comb blocks, where Icarus warns
    // that it cannot narrow their sensitivity.
    assign wdata_enable            = reg_wdata[0];
    assign wdata_fast_gear_disable = reg_wdata[1];
    assign wdata_band_override     = reg_wdata[2];
    assign wdata_override_band     = reg_wdata[7:4];
    assign wdata_divide            = reg_wdata[3:0];

    // Window count
    logic [9:0] count_value;
    logic       count_slow;
    logic [9:0] track_error;
    logic       track_missed;
    logic       acquire_hit;

    assign count_value  = divm_total - count_base;
    assign count_slow   = count_value < SEARCH_TARGET;
    assign track_error  = count_value >= TRACK_TARGET ? count_value - TRACK_TARGET
                                                      : TRACK_TARGET - count_value;
    assign track_missed = track_error >= TRACK_MISS;
    assign acquire_hit  = count_value >= ACQUIRE_TARGET - 10'd1 &&
                          count_value <= ACQUIRE_TARGET + 10'd1;

    // LOCKWIN run lengths, counted from the entry of the state
    logic [5:0] lockwin_high_counted;
    logic [2:0] lockwin_low_counted;

    assign lockwin_high_counted = !lockwin_sync ? 6'd0 :
                                  &lockwin_high_cycles ? lockwin_high_cycles : lockwin_high_cycles + 6'd1;
    assign lockwin_low_counted  = lockwin_sync ? 3'd0 :
                                  &lockwin_low_cycles ? lockwin_low_cycles : lockwin_low_cycles + 3'd1;

    // Band choice at the end of the search
    //
    // The search ends on the band just below the target. When every trial
    // was slow it ends on band 15, which has no upper neighbour, so bands 14
    // and 15 form the pair instead.
    logic [3:0]  pair_band;
    logic [9:0]  pair_lower_count;
    logic [9:0]  pair_upper_count;
    logic [9:0]  pair_lower_miss;
    logic [9:0]  pair_upper_miss;
    logic        choose_upper;
    logic [3:0]  chosen_band;
    logic [9:0]  chosen_miss;
    logic [9:0]  band_step;
    logic        band_fits;

    always_comb begin
        if (upper_valid) begin
            pair_band        = search_result;
            pair_lower_count = lower_count;
            pair_upper_count = upper_count;
        end else begin
            pair_band        = search_result - 4'd1;
            pair_lower_count = previous_lower_count;
            pair_upper_count = lower_count;
        end

        pair_lower_miss = pair_lower_count >= SEARCH_TARGET ? pair_lower_count - SEARCH_TARGET
                                                            : SEARCH_TARGET - pair_lower_count;
        pair_upper_miss = pair_upper_count >= SEARCH_TARGET ? pair_upper_count - SEARCH_TARGET
                                                            : SEARCH_TARGET - pair_upper_count;
        choose_upper = pair_upper_miss < pair_lower_miss;
        chosen_band  = choose_upper ? pair_band + 4'd1 : pair_band;
        chosen_miss  = choose_upper ? pair_upper_miss : pair_lower_miss;
        band_step    = pair_upper_count >= pair_lower_count ? pair_upper_count - pair_lower_count
                                                            : pair_lower_count - pair_upper_count;

        // Allowed miss is half a band step plus one count
        band_fits = {1'b0, chosen_miss, 1'b0} <= {2'b00, band_step} + 12'd2;
    end

    // Window phases
    logic [4:0] acquire_window_phase;
    logic [5:0] track_window_phase;

    assign acquire_window_phase = state_timer[4:0];
    assign track_window_phase   = window_timer[5:0];

    // Next state
    logic [2:0] state_next;
    logic       enter;
    logic       failure;
    logic       restart;
    logic       divide_taken;
    logic       window_start;
    logic       window_end;

    logic       ctrl_enable_next;
    logic       ctrl_fast_gear_disable_next;
    logic       ctrl_band_override_next;
    logic [3:0] ctrl_override_band_next;
    logic [3:0] divide_next;
    logic       divide_error_next;

    logic [11:0] state_timer_next;
    logic [6:0] window_timer_next;
    logic       failed_once_next;
    logic       window_missed_next;
    logic [9:0] count_base_next;
    logic [9:0] count_last_next;
    logic [5:0] lockwin_high_cycles_next;
    logic [2:0] lockwin_low_cycles_next;

    logic [1:0] search_phase_next;
    logic [3:0] search_bit_next;
    logic [3:0] search_result_next;
    logic [9:0] lower_count_next;
    logic       lower_valid_next;
    logic [9:0] previous_lower_count_next;
    logic [9:0] upper_count_next;
    logic       upper_valid_next;
    logic [3:0] band_next;

    always_comb begin
        state_next   = state;
        enter        = 1'b0;
        failure      = 1'b0;
        restart      = 1'b0;
        divide_taken = 1'b0;
        window_start = 1'b0;
        window_end   = 1'b0;

        ctrl_enable_next            = ctrl_enable;
        ctrl_fast_gear_disable_next = ctrl_fast_gear_disable;
        ctrl_band_override_next     = ctrl_band_override;
        ctrl_override_band_next     = ctrl_override_band;
        divide_next                 = divide;
        divide_error_next           = divide_error;

        state_timer_next   = &state_timer ? state_timer : state_timer + 12'd1;
        window_timer_next  = window_timer + 7'd1;
        failed_once_next   = failed_once;
        window_missed_next = window_missed;
        count_base_next    = count_base;
        count_last_next    = count_last;
        lockwin_high_cycles_next = lockwin_high_counted;
        lockwin_low_cycles_next  = lockwin_low_counted;

        search_phase_next         = search_phase;
        search_bit_next           = search_bit;
        search_result_next        = search_result;
        lower_count_next          = lower_count;
        lower_valid_next          = lower_valid;
        previous_lower_count_next = previous_lower_count;
        upper_count_next          = upper_count;
        upper_valid_next          = upper_valid;
        band_next                 = band;

        // Register writes
        if (write_ctrl) begin
            ctrl_enable_next            = wdata_enable;
            ctrl_fast_gear_disable_next = wdata_fast_gear_disable;
            ctrl_band_override_next     = wdata_band_override;
            ctrl_override_band_next     = wdata_override_band;
        end

        if (write_divide) begin
            if (divide_value_ok) begin
                divide_next       = wdata_divide;
                divide_error_next = 1'b0;
                divide_taken      = 1'b1;
            end else begin
                divide_error_next = 1'b1;
            end
        end

        // Sequencer
        case (state)
            STATE_RESET: begin
                if (ctrl_enable) begin
                    state_next = STATE_BIAS;
                    enter      = 1'b1;
                end
            end

            STATE_BIAS: begin
                if (state_timer == 12'(BIAS_CYCLES - 1)) begin
                    state_next = STATE_START;
                    enter      = 1'b1;
                end
            end

            STATE_START: begin
                if (state_timer == 12'(START_CYCLES - 1)) begin
                    state_next = ctrl_band_override ? STATE_ACQUIRE : STATE_SEARCH;
                    enter      = 1'b1;
                end
            end

            STATE_SEARCH: begin
                if (search_phase == SEARCH_DECIDE) begin
                    if (band_fits) begin
                        state_next = STATE_ACQUIRE;
                        enter      = 1'b1;
                        band_next  = chosen_band;
                    end else begin
                        failure = 1'b1;
                    end
                end else begin
                    window_start = window_timer == 7'(SEARCH_SETTLE_CYCLES - 1);
                    window_end   = window_timer == 7'(SEARCH_SETTLE_CYCLES + SEARCH_COUNT_CYCLES - 1);
                end

                if (window_end) begin
                    window_timer_next = 7'd0;

                    if (search_phase == SEARCH_EXTRA) begin
                        lower_count_next  = count_value;
                        lower_valid_next  = 1'b1;
                        search_phase_next = SEARCH_DECIDE;
                    end else begin
                        if (count_slow) begin
                            search_result_next        = search_result | search_bit;
                            previous_lower_count_next = lower_count;
                            lower_count_next          = count_value;
                            lower_valid_next          = 1'b1;
                        end else begin
                            upper_count_next = count_value;
                            upper_valid_next = 1'b1;
                        end

                        search_bit_next = search_bit >> 1;
                        band_next       = search_result_next | search_bit_next;

                        // Band 0 is never a trial of its own
                        if (search_bit == 4'd1) begin
                            search_phase_next = lower_valid_next ? SEARCH_DECIDE : SEARCH_EXTRA;
                        end
                    end
                end
            end

            STATE_ACQUIRE: begin
                window_start = state_timer == 12'(ACQUIRE_START_CYCLE);
                window_end   = state_timer > 12'(ACQUIRE_START_CYCLE) &&
                               acquire_window_phase == 5'(ACQUIRE_START_CYCLE);

                if (window_end && acquire_hit &&
                    lockwin_high_counted >= 6'(ACQUIRE_LOCKWIN_CYCLES)) begin
                    state_next = STATE_TRACK;
                    enter      = 1'b1;
                end else if (state_timer == 12'(TIMEOUT_CYCLES - 1)) begin
                    failure = 1'b1;
                end
            end

            STATE_TRACK, STATE_LOCKED: begin
                window_end = track_window_phase == 6'(TRACK_WINDOW_CYCLES - 1);

                if (window_end) begin
                    window_timer_next  = 7'd0;
                    window_missed_next = track_missed;
                end

                if (state == STATE_TRACK) begin
                    if (lockwin_high_counted >= 6'(LOCK_LOCKWIN_CYCLES)) begin
                        state_next = STATE_LOCKED;
                        enter      = 1'b1;
                    end else if (state_timer == 12'(TIMEOUT_CYCLES - 1)) begin
                        failure = 1'b1;
                    end
                end else if (lockwin_low_counted >= 3'(UNLOCK_LOCKWIN_CYCLES)) begin
                    state_next = STATE_TRACK;
                    enter      = 1'b1;
                end

                // A loop with dead pumps near frequency passes LOCKWIN for a
                // while after each restart, so reaching LOCKED alone must not
                // forget a failed attempt.
                if (state == STATE_LOCKED && state_timer == 12'(RECOVERY_CYCLES - 1))
                    failed_once_next = 1'b0;

                if (window_end && track_missed && window_missed) failure = 1'b1;
            end

            default: begin
            end
        endcase

        // Window counts
        if (window_start || window_end) count_base_next = divm_total;
        if (window_end) count_last_next = count_value;

        // Failure and restart
        if (failure) begin
            if (failed_once) begin
                state_next = STATE_FAIL;
                enter      = 1'b1;
            end else begin
                failed_once_next = 1'b1;
                restart          = 1'b1;
            end
        end

        if (divide_taken &&
            (state == STATE_SEARCH || state == STATE_ACQUIRE ||
             state == STATE_TRACK || state == STATE_LOCKED)) begin
            failed_once_next = 1'b0;
            restart          = 1'b1;
        end

        // With the band override a restart goes back through START, which
        // precharges the filter before the loop closes again.
        if (restart) begin
            state_next = ctrl_band_override ? STATE_START : STATE_SEARCH;
            enter      = 1'b1;
        end

        if (!ctrl_enable) begin
            state_next       = STATE_RESET;
            enter            = state != STATE_RESET;
            failed_once_next = 1'b0;
        end

        // Entry actions
        if (enter) begin
            state_timer_next         = 12'd0;
            lockwin_high_cycles_next = 6'd0;
            lockwin_low_cycles_next  = 3'd0;

            // Windows run on from TRACK into LOCKED and back
            if (!(state_next == STATE_TRACK && state == STATE_LOCKED) &&
                !(state_next == STATE_LOCKED && state == STATE_TRACK)) begin
                window_timer_next  = 7'd0;
                window_missed_next = 1'b0;
            end

            case (state_next)
                STATE_RESET: band_next = START_BAND;
                STATE_START: band_next = ctrl_band_override ? ctrl_override_band : START_BAND;
                STATE_SEARCH: begin
                    band_next          = START_BAND;
                    search_phase_next  = SEARCH_TRIAL;
                    search_bit_next    = START_BAND;
                    search_result_next = 4'd0;
                    lower_valid_next   = 1'b0;
                    upper_valid_next   = 1'b0;
                end
                STATE_ACQUIRE: if (ctrl_band_override) band_next = ctrl_override_band;
                default: begin
                end
            endcase
        end
    end

    // Outputs for the next cycle
    //
    // PUMP_EN is the complement of PRE in every state. DIV_RSTB is low for the
    // first cycle of ACQUIRE and rises on the following REF edge, together
    // with PUMP_EN, so the PFD first compares the REF edge after that. An
    // accepted DIVIDE write also holds DIV_RSTB low for the next cycle.
    logic loop_closed_next;
    logic divider_pulse_next;

    assign loop_closed_next   = (state_next == STATE_ACQUIRE && !enter) ||
                                state_next == STATE_TRACK || state_next == STATE_LOCKED;
    assign divider_pulse_next = (state_next == STATE_ACQUIRE && enter) || divide_taken;

    // State registers
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            ctrl_enable            <= 1'b0;
            ctrl_fast_gear_disable <= 1'b0;
            ctrl_band_override     <= 1'b0;
            ctrl_override_band     <= 4'd0;
            divide                 <= RESET_DIVIDE;
            divide_error           <= 1'b0;

            state         <= STATE_RESET;
            state_timer   <= 12'd0;
            window_timer  <= 7'd0;
            failed_once   <= 1'b0;
            window_missed <= 1'b0;

            divm_total <= 10'd0;
            count_base <= 10'd0;
            count_last <= 10'd0;

            lockwin_high_cycles <= 6'd0;
            lockwin_low_cycles  <= 3'd0;

            search_phase         <= SEARCH_TRIAL;
            search_bit           <= START_BAND;
            search_result        <= 4'd0;
            lower_count          <= 10'd0;
            lower_valid          <= 1'b0;
            previous_lower_count <= 10'd0;
            upper_count          <= 10'd0;
            upper_valid          <= 1'b0;

            bias_en  <= 1'b0;
            vco_en   <= 1'b0;
            pump_en  <= 1'b0;
            div_rstb <= 1'b0;
            pre      <= 1'b1;
            gear     <= 1'b0;
            band     <= START_BAND;
            lock     <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            ctrl_enable            <= ctrl_enable_next;
            ctrl_fast_gear_disable <= ctrl_fast_gear_disable_next;
            ctrl_band_override     <= ctrl_band_override_next;
            ctrl_override_band     <= ctrl_override_band_next;
            divide                 <= divide_next;
            divide_error           <= divide_error_next;

            state         <= state_next;
            state_timer   <= state_timer_next;
            window_timer  <= window_timer_next;
            failed_once   <= failed_once_next;
            window_missed <= window_missed_next;

            divm_total <= divm_binary;
            count_base <= count_base_next;
            count_last <= count_last_next;

            lockwin_high_cycles <= lockwin_high_cycles_next;
            lockwin_low_cycles  <= lockwin_low_cycles_next;

            search_phase         <= search_phase_next;
            search_bit           <= search_bit_next;
            search_result        <= search_result_next;
            lower_count          <= lower_count_next;
            lower_valid          <= lower_valid_next;
            previous_lower_count <= previous_lower_count_next;
            upper_count          <= upper_count_next;
            upper_valid          <= upper_valid_next;

            bias_en  <= state_next != STATE_RESET;
            vco_en   <= state_next != STATE_RESET && state_next != STATE_BIAS;
            div_rstb <= state_next != STATE_RESET && state_next != STATE_BIAS && !divider_pulse_next;
            pump_en  <= loop_closed_next;
            pre      <= !loop_closed_next;
            gear     <= loop_closed_next && state_next == STATE_ACQUIRE && !ctrl_fast_gear_disable_next;
            band     <= band_next;
            lock     <= state_next == STATE_LOCKED;
            cal_fail <= state_next == STATE_FAIL;
        end
    end

    // Divide ratio to the divider
    //
    // M is taken from DIVIDE on the falling REF edge, and only while DIV_RSTB
    // is low. It then changes half a cycle inside the divider reset, clear of
    // both REF edges at which DIV_RSTB moves, and the divider never runs while
    // its ratio changes.
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n)       m <= RESET_DIVIDE;
        else if (!div_rstb) m <= divide;
    end

    // Register reads
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {8'd0, ctrl_override_band, 1'b0, ctrl_band_override,
                                      ctrl_fast_gear_disable, ctrl_enable};
            ADDR_DIVIDE: reg_rdata = {12'd0, divide};
            ADDR_STATUS: reg_rdata = {4'd0, band, 1'b0, state, gear, divide_error, cal_fail, lock};
            ADDR_COUNT:  reg_rdata = {6'd0, count_last};
            default:     reg_rdata = 16'd0;
        endcase
    end

endmodule
