// Sequence testbench for habsp_ctrl on a behavioural loop
`timescale 1ns / 1ps

module ctrl_tb;

    localparam logic [2:0] STATE_RESET   = 3'd0;
    localparam logic [2:0] STATE_BIAS    = 3'd1;
    localparam logic [2:0] STATE_START   = 3'd2;
    localparam logic [2:0] STATE_SEARCH  = 3'd3;
    localparam logic [2:0] STATE_ACQUIRE = 3'd4;
    localparam logic [2:0] STATE_TRACK   = 3'd5;
    localparam logic [2:0] STATE_LOCKED  = 3'd6;
    localparam logic [2:0] STATE_FAIL    = 3'd7;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        reg_write = 1'b0;
    logic [1:0]  reg_addr = 2'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic [15:0] reg_rdata;
    logic        divm, lockwin;
    logic        bias_en, vco_en, pump_en, div_rstb, pre, gear, lock, cal_fail;
    logic [3:0]  band, m;

    always #10 ref_clk = ~ref_clk;

    habsp_ctrl dut (.*);

    behavioural_loop loop (
        .vco_en, .div_rstb, .pump_en, .band, .m, .divm, .lockwin
    );

    int errors = 0;
    int cycle = 0;
    int state_entry_cycle = 0;
    logic [2:0] state_seen = STATE_RESET;
    int div_rstb_low_in_acquire = 0;
    int m_changes = 0;

    task automatic check(input logic condition, input string message);
        if (condition !== 1'b1) begin
            errors++;
            $display("ctrl_tb: error at cycle %0d: %s", cycle, message);
        end
    endtask

    // Checks on every cycle
    always @(negedge ref_clk) begin
        cycle++;

        if (rst_n === 1'b1) begin
            check(!(pump_en && pre), "PUMP_EN high while PRE is high");
            check(^{bias_en, vco_en, pump_en, div_rstb, pre, gear, band, m, lock, cal_fail} !== 1'bx,
                  "unknown output");
            check(lock == (dut.state == STATE_LOCKED), "LOCK does not follow LOCKED");
            check(cal_fail == (dut.state == STATE_FAIL), "CAL_FAIL does not follow FAIL");
            check(!(gear && dut.state != STATE_ACQUIRE), "fast gear outside ACQUIRE");
        end

        if (dut.state != state_seen) begin
            $display("ctrl_tb: cycle %0d state %0d -> %0d band %0d count %0d",
                     cycle, state_seen, dut.state, band, dut.count_last);
            state_entry_cycle = cycle;
            state_seen = dut.state;
            div_rstb_low_in_acquire = 0;
        end

        if (dut.state == STATE_ACQUIRE && !div_rstb) begin
            div_rstb_low_in_acquire++;
            check(div_rstb_low_in_acquire == 1, "DIV_RSTB low for more than one cycle of ACQUIRE");
            check(cycle == state_entry_cycle, "DIV_RSTB low after the first cycle of ACQUIRE");
            check(!pump_en && pre, "pumps on during the divider reset");
        end
    end

    // M moves only while the divider is held in reset
    always @(m) begin
        if (rst_n === 1'b1 && $time > 0) begin
            check(!div_rstb, "M changed with DIV_RSTB high");
            if (!div_rstb) m_changes++;
        end
    end

    // Register access
    task automatic write_register(input logic [1:0] address, input logic [15:0] value);
        @(negedge ref_clk);
        reg_write = 1'b1;
        reg_addr  = address;
        reg_wdata = value;
        @(negedge ref_clk);
        reg_write = 1'b0;
        reg_wdata = 16'd0;
    endtask

    task automatic read_register(input logic [1:0] address, output logic [15:0] value);
        @(negedge ref_clk);
        reg_addr = address;
        #1 value = reg_rdata;
    endtask

    task automatic power_up(input int divide, input logic [15:0] ctrl_value);
        @(negedge ref_clk);
        rst_n = 1'b0;
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
        write_register(2'd1, 16'(divide));
        write_register(2'd0, ctrl_value);
    endtask

    task automatic wait_state(input logic [2:0] wanted, input int limit, output int cycles);
        cycles = 0;
        while (dut.state != wanted && cycles < limit) begin
            @(negedge ref_clk);
            cycles++;
        end
        if (dut.state != wanted) begin
            errors++;
            $display("ctrl_tb: error: state %0d not reached within %0d cycles (in %0d)",
                     wanted, limit, dut.state);
        end
    endtask

    // Distance of a band from 2M x 50 MHz in counts, and the nearest one
    function automatic real band_miss(input int divide, input int b);
        real miss;
        miss = 128.0 * (loop.band_low_hz + b * loop.band_step_hz) / (100.0e6 * divide) - 128.0;
        return miss < 0.0 ? -miss : miss;
    endfunction

    function automatic int nearest_band(input int divide);
        int result;
        result = 0;
        for (int b = 1; b < 16; b++) if (band_miss(divide, b) < band_miss(divide, result)) result = b;
        return result;
    endfunction

    task automatic cold_start(input int divide, input real low_hz, input real step_hz);
        int cycles;
        int expected;
        loop.band_low_hz  = low_hz;
        loop.band_step_hz = step_hz;
        loop.loop_error   = 0.0;
        expected = nearest_band(divide);
        power_up(divide, 16'h0001);
        wait_state(STATE_ACQUIRE, 800, cycles);
        // Two counts of slack, because each count can be off by one
        check(band_miss(divide, band) <= band_miss(divide, expected) + 2.0,
              $sformatf("M = %0d, %0.0f + b x %0.0f MHz: band %0d, nearest %0d",
              divide, low_hz / 1.0e6, step_hz / 1.0e6, band, expected));
        check(band_miss(divide, band) <= 64.0 * step_hz / (100.0e6 * divide) + 1.0,
              $sformatf("M = %0d, %0.0f + b x %0.0f MHz: band %0d misses by more than half a step",
              divide, low_hz / 1.0e6, step_hz / 1.0e6, band));
        wait_state(STATE_LOCKED, 200, cycles);
        $display("ctrl_tb: M = %0d band %0d locked at cycle %0d", divide, band, cycle);
    endtask

    int cycles;
    int start_cycle;
    logic [15:0] value;

    // Cycles from LOCKWIN forced low in LOCKED to the last cycle in LOCKED, as read on the
    // first loss of lock below
    int unlock_delay = -1;

    // Stays in LOCKED for exactly locked_cycles, then holds LOCKWIN low until TRACK times out
    task automatic hold_locked(input int locked_cycles);
        int stay;
        stay = 1;
        while (dut.state == STATE_LOCKED) begin
            if (stay == locked_cycles - unlock_delay) loop.lockwin_forced = 1'b0;
            @(negedge ref_clk);
            if (dut.state == STATE_LOCKED) stay++;
        end
        check(stay == locked_cycles, $sformatf("LOCKED held for %0d cycles, not %0d",
              stay, locked_cycles));
    endtask

    // A failed attempt, a relock, then LOCKED for locked_cycles and a forced TRACK time-out
    task automatic fail_after_relock(input int locked_cycles, output logic [2:0] after);
        power_up(9, 16'h0001);
        wait_state(STATE_LOCKED, 800, cycles);

        // the first failure, which also gives the unlock delay
        repeat (100) @(negedge ref_clk);
        loop.lockwin_forced = 1'b0;
        unlock_delay = 0;
        while (dut.state == STATE_LOCKED) begin
            @(negedge ref_clk);
            if (dut.state == STATE_LOCKED) unlock_delay++;
        end
        wait_state(STATE_SEARCH, 300, cycles);
        check(!cal_fail, "first failed attempt gave CAL_FAIL");
        loop.lockwin_forced = 1'b1;

        wait_state(STATE_LOCKED, 800, cycles);
        hold_locked(locked_cycles);
        wait_state(STATE_TRACK, 10, cycles);
        start_cycle = cycle;
        while (dut.state == STATE_TRACK && cycle - start_cycle < 300) @(negedge ref_clk);
        after = dut.state;
        loop.lockwin_forced = 1'b1;
    endtask

    initial begin
        // Cold starts at every M, with the target at ten places across a band step
        for (int divide = 6; divide <= 9; divide++)
            for (int place = 0; place < 10; place++)
                cold_start(divide, 430.0e6 + place * 6.0e6, 60.0e6);

        // Timing of the bring-up
        start_cycle = cycle;
        power_up(9, 16'h0001);
        wait_state(STATE_BIAS, 10, cycles);
        start_cycle = cycle;
        wait_state(STATE_START, 100, cycles);
        check(cycle - start_cycle == 64, $sformatf("BIAS lasted %0d cycles", cycle - start_cycle));
        check(bias_en && vco_en && div_rstb && pre && !pump_en, "START outputs");
        start_cycle = cycle;
        wait_state(STATE_SEARCH, 100, cycles);
        check(cycle - start_cycle == 32, $sformatf("START lasted %0d cycles", cycle - start_cycle));
        wait_state(STATE_ACQUIRE, 800, cycles);
        start_cycle = cycle;
        @(negedge ref_clk);
        check(div_rstb && pump_en && !pre && gear, "ACQUIRE outputs after the divider reset");
        wait_state(STATE_TRACK, 300, cycles);
        check(cycle - start_cycle == 37, $sformatf("ACQUIRE lasted %0d cycles", cycle - start_cycle));
        check(!gear && pump_en, "TRACK outputs");
        start_cycle = cycle;
        wait_state(STATE_LOCKED, 300, cycles);
        check(cycle - start_cycle == 32, $sformatf("TRACK took %0d cycles to lock", cycle - start_cycle));

        // Band 0 needs a count of its own
        cold_start(6, 590.0e6, 60.0e6);
        check(band == 4'd0, "band 0 not chosen");

        // Band 15 with the target just above it
        cold_start(9, 0.0, 58.0e6);
        check(band == 4'd15, "band 15 not chosen");

        // A target out of reach fails after two searches
        loop.band_low_hz  = 0.0;
        loop.band_step_hz = 40.0e6;
        power_up(9, 16'h0001);
        wait_state(STATE_FAIL, 1500, cycles);
        check(cal_fail && !pump_en && pre, "FAIL outputs");
        read_register(2'd2, value);
        check(value[1] && value[6:4] == STATE_FAIL, "STATUS in FAIL");

        // Clearing enable returns to RESET with everything off
        write_register(2'd0, 16'h0000);
        @(negedge ref_clk);
        check(dut.state == STATE_RESET && !bias_en && !vco_en && !div_rstb && pre && !cal_fail,
              "RESET outputs");

        // DIVIDE refuses values outside 6 to 9
        cold_start(9, 430.0e6, 60.0e6);
        write_register(2'd1, 16'd5);
        read_register(2'd1, value);
        check(value == 16'd9, "DIVIDE took 5");
        read_register(2'd2, value);
        check(value[2], "ERR not set by 5");
        write_register(2'd1, 16'd10);
        write_register(2'd1, 16'h0019);
        read_register(2'd1, value);
        check(value == 16'd9, "DIVIDE took 10 or 0x19");
        check(dut.state == STATE_LOCKED, "refused write disturbed the loop");

        // A valid write clears ERR and restarts the search
        write_register(2'd1, 16'd7);
        @(negedge ref_clk);
        check(dut.state == STATE_SEARCH && m == 4'd7 && !lock, "valid DIVIDE write did not restart");
        read_register(2'd2, value);
        check(!value[2], "ERR not cleared");
        wait_state(STATE_LOCKED, 800, cycles);
        check(band_miss(7, band) <= band_miss(7, nearest_band(7)) + 2.0, "band after the restart");

        // Band override skips the search
        loop.band_low_hz  = 430.0e6;
        loop.band_step_hz = 60.0e6;
        power_up(8, 16'h0005 | (16'd6 << 4));
        wait_state(STATE_START, 100, cycles);
        wait_state(STATE_ACQUIRE, 40, cycles);
        check(band == 4'd6, "override band not used");
        wait_state(STATE_LOCKED, 200, cycles);
        read_register(2'd2, value);
        check(value[11:8] == 4'd6, "STATUS band");

        // Fast gear disable
        power_up(8, 16'h0003);
        wait_state(STATE_ACQUIRE, 800, cycles);
        repeat (3) @(negedge ref_clk);
        check(!gear && pump_en, "fast gear with the disable set");
        wait_state(STATE_LOCKED, 200, cycles);

        // LOCKWIN low for 4 cycles drops LOCK, and TRACK times out after 256
        loop.lockwin_forced = 1'b0;
        start_cycle = cycle;
        wait_state(STATE_TRACK, 20, cycles);
        check(cycle - start_cycle <= 7, $sformatf("LOCK cleared %0d cycles after LOCKWIN fell",
              cycle - start_cycle));
        start_cycle = cycle;
        wait_state(STATE_SEARCH, 300, cycles);
        check(cycle - start_cycle == 256, $sformatf("TRACK timed out after %0d cycles",
              cycle - start_cycle));
        wait_state(STATE_FAIL, 1000, cycles);
        loop.lockwin_forced = 1'b1;

        // A frequency step of -2.5 % after lock restarts the search
        power_up(9, 16'h0001);
        wait_state(STATE_LOCKED, 800, cycles);
        loop.loop_error = -0.025;
        start_cycle = cycle;
        wait_state(STATE_SEARCH, 400, cycles);
        $display("ctrl_tb: search restarted %0d cycles after the frequency step", cycle - start_cycle);
        wait_state(STATE_FAIL, 1000, cycles);
        loop.loop_error = 0.0;

        // A frequency error that LOCKWIN misses is caught by the counts
        power_up(9, 16'h0001);
        wait_state(STATE_LOCKED, 800, cycles);
        loop.loop_error = 0.02;
        loop.lockwin_forced = 1'b1;
        force lockwin = 1'b1;
        start_cycle = cycle;
        wait_state(STATE_SEARCH, 200, cycles);
        check(cycle - start_cycle <= 192, $sformatf("count miss restart after %0d cycles",
              cycle - start_cycle));
        release lockwin;
        loop.loop_error = 0.0;
        wait_state(STATE_LOCKED, 800, cycles);
        check(!cal_fail, "relock after the count restart");

        // LOCKED must hold 4,096 cycles to forget a failed attempt
        begin : recovery
            logic [2:0] after;
            string outcome;
            fail_after_relock(4095, after);
            check(after == STATE_FAIL && cal_fail,
                  $sformatf("4,095 LOCKED cycles forgot the failed attempt (state %0d)", after));
            outcome = after == STATE_FAIL ? "CAL_FAIL" : "no CAL_FAIL";
            $display("ctrl_tb: failure, relock, 4,095 LOCKED cycles, TRACK time-out: %s", outcome);
            fail_after_relock(4096, after);
            check(after == STATE_SEARCH && !cal_fail,
                  $sformatf("4,096 LOCKED cycles kept the failed attempt (state %0d)", after));
            outcome = after == STATE_SEARCH ? "new search" : "no new search";
            $display("ctrl_tb: failure, relock, 4,096 LOCKED cycles, TRACK time-out: %s", outcome);
            wait_state(STATE_LOCKED, 800, cycles);
            check(!cal_fail, "relock after the forgotten attempt");
        end

        check(m_changes > 0, "M never changed");
        $display("ctrl_tb: %0d changes of M, each with DIV_RSTB low", m_changes);
        $display("ctrl_tb: errors = %0d", errors);
        $display("ctrl_tb: end");
        $finish;
    end

endmodule
