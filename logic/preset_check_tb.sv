// Bench presets of habsp_ctrl: start in ACQUIRE or LOCKED without the bring-up
`timescale 1ns / 1ps

module preset_check_tb;

    localparam logic [2:0] STATE_ACQUIRE = 3'd4;
    localparam logic [2:0] STATE_TRACK   = 3'd5;
    localparam logic [2:0] STATE_LOCKED  = 3'd6;

    // REF rises first at 20 ns, one period after time 0
    logic ref_clk = 1'b0;

    initial begin
        #10;
        forever #10 ref_clk = ~ref_clk;
    end

    logic        rst_n = 1'b1;
    logic        reg_write = 1'b0;
    logic [1:0]  reg_addr = 2'd3;
    logic [15:0] reg_wdata = 16'd0;
    logic [15:0] reg_rdata;
    logic        divm, lockwin;
    logic        bias_en, vco_en, pump_en, div_rstb, pre, gear, lock, cal_fail;
    logic [3:0]  band, m;

    // Holds the behavioural divider in reset for the cycle before an ACQUIRE preset
    logic hold_divider = 1'b0;

    habsp_ctrl ctrl (.*);

    behavioural_loop loop (
        .vco_en, .div_rstb(div_rstb && !hold_divider), .pump_en, .band, .m, .divm, .lockwin
    );

    // Registers common to both presets
    task automatic preset_common(input logic [3:0] divide, input logic [3:0] band_code);
        ctrl.reset_sync             = 2'b11;
        ctrl.ctrl_enable            = 1'b1;
        ctrl.ctrl_fast_gear_disable = 1'b0;
        ctrl.ctrl_band_override     = 1'b0;
        ctrl.ctrl_override_band     = 4'd0;
        ctrl.divide                 = divide;
        ctrl.m                      = divide;
        ctrl.divide_error           = 1'b0;
        ctrl.failed_once            = 1'b0;
        ctrl.window_missed          = 1'b0;

        ctrl.divm_count     = 10'd0;
        ctrl.divm_gray      = 10'd0;
        ctrl.divm_gray_meta = 10'd0;
        ctrl.divm_gray_sync = 10'd0;
        ctrl.divm_total     = 10'd0;
        ctrl.count_last     = 10'd0;

        ctrl.lockwin_meta        = 1'b1;
        ctrl.lockwin_sync        = 1'b1;
        ctrl.lockwin_high_cycles = 6'd0;
        ctrl.lockwin_low_cycles  = 3'd0;

        ctrl.bias_en  = 1'b1;
        ctrl.vco_en   = 1'b1;
        ctrl.div_rstb = 1'b1;
        ctrl.pump_en  = 1'b1;
        ctrl.pre      = 1'b0;
        ctrl.band     = band_code;
        ctrl.cal_fail = 1'b0;
    endtask

    // Just after the REF edge that releases DIV_RSTB
    task automatic preset_acquire(input logic [3:0] divide, input logic [3:0] band_code);
        preset_common(divide, band_code);
        ctrl.state        = STATE_ACQUIRE;
        ctrl.state_timer  = 12'd1;
        ctrl.window_timer = 7'd0;
        ctrl.count_base   = 10'd0;
        ctrl.gear         = 1'b1;
        ctrl.lock         = 1'b0;
    endtask

    // In lock, window_cycle cycles into a 64-cycle count window (at most 60)
    task automatic preset_locked(input logic [3:0] divide, input logic [3:0] band_code,
                                 input int window_cycle);
        preset_common(divide, band_code);
        ctrl.state        = STATE_LOCKED;
        ctrl.state_timer  = 12'd0;
        ctrl.window_timer = 7'(window_cycle);
        ctrl.count_base   = 10'(1018 - 2 * window_cycle);
        ctrl.gear         = 1'b0;
        ctrl.lock         = 1'b1;
    endtask

    int errors = 0;

    task automatic check(input logic condition, input string message);
        if (condition !== 1'b1) begin
            errors++;
            $display("preset_check_tb: error at %0t ps: %s", $time, message);
        end
    endtask

    // Watches the logic for a number of cycles after a preset
    task automatic watch(input string name, input int cycles, input logic from_acquire,
                         output int track_cycle, output int lock_cycle, output int first_count);
        logic [2:0] previous;
        previous = ctrl.state;
        track_cycle = -1;
        lock_cycle = -1;
        first_count = -1;
        for (int cycle = 1; cycle <= cycles; cycle++) begin
            @(negedge ref_clk);
            check(^{bias_en, vco_en, pump_en, div_rstb, pre, gear, band, m, lock, cal_fail, reg_rdata} !== 1'bx,
                  {name, ": unknown output"});
            check(div_rstb && pump_en && !pre && bias_en && vco_en && !cal_fail,
                  {name, ": loop opened"});
            if (from_acquire)
                check(ctrl.state == STATE_ACQUIRE || ctrl.state == STATE_TRACK || ctrl.state == STATE_LOCKED,
                      {name, ": left ACQUIRE, TRACK and LOCKED"});
            else
                check(ctrl.state == STATE_LOCKED && lock, {name, ": left LOCKED"});
            check(ctrl.state >= previous, {name, ": went back"});
            check(gear == (ctrl.state == STATE_ACQUIRE), {name, ": gear"});
            if (ctrl.state == STATE_TRACK && track_cycle < 0) track_cycle = cycle;
            if (ctrl.state == STATE_LOCKED && lock_cycle < 0) lock_cycle = cycle;
            if (ctrl.window_end && ctrl.state != STATE_ACQUIRE) begin
                if (first_count < 0) first_count = int'(ctrl.count_value);
                check(ctrl.count_value >= 10'd127 && ctrl.count_value <= 10'd129,
                      $sformatf("%s: window count %0d", name, ctrl.count_value));
            end
            previous = ctrl.state;
        end
    endtask

    int track_cycle, lock_cycle, first_count;
    string name;

    initial begin
        loop.off_level = 1'b1;
        loop.start_delay_ns = 3.0;

        for (int divide = 6; divide <= 9; divide++) begin
            // ACQUIRE, with 0.5 % of frequency error for the first ten cycles
            @(posedge ref_clk);
            #1 hold_divider = 1'b1;
            loop.loop_error = 0.005;
            @(posedge ref_clk);
            #1 preset_acquire(4'(divide), 4'(divide));
            hold_divider = 1'b0;
            fork
                begin
                    repeat (10) @(posedge ref_clk);
                    loop.loop_error = 0.0;
                end
            join_none
            name = $sformatf("ACQUIRE M = %0d", divide);
            watch(name, 300, 1'b1, track_cycle, lock_cycle, first_count);
            check(track_cycle > 0 && lock_cycle > 0, {name, ": LOCK not reached"});
            $display("preset_check_tb: %s: TRACK at cycle %0d, LOCKED at cycle %0d, first count %0d",
                     name, track_cycle, lock_cycle, first_count);

            // LOCKED, entered at three places in the count window
            for (int window_cycle = 0; window_cycle <= 60; window_cycle += 30) begin
                @(posedge ref_clk);
                #1 preset_locked(4'(divide), 4'(divide), window_cycle);
                name = $sformatf("LOCKED M = %0d window cycle %0d", divide, window_cycle);
                watch(name, 300, 1'b0, track_cycle, lock_cycle, first_count);
                $display("preset_check_tb: %s: first count %0d", name, first_count);
            end
        end

        $display("preset_check_tb: errors = %0d", errors);
        $display("preset_check_tb: end");
        $finish;
    end

endmodule
