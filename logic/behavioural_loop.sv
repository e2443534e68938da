// Behavioural ring, divider and lock window for the logic testbenches
`timescale 1ns / 1ps

module behavioural_loop (
    input  logic       vco_en,
    input  logic       div_rstb,
    input  logic       pump_en,
    input  logic [3:0] band,
    input  logic [3:0] m,
    output logic       divm,
    output logic       lockwin
);

    // Ring frequency at VMID is band_low_hz + band * band_step_hz. With the
    // pumps on, the loop is taken to sit at 2M x 50 MHz times (1 + loop_error).
    real band_low_hz   = 420.0e6;
    real band_step_hz  = 60.0e6;
    real loop_error    = 0.0;

    // DIVM and LOCKWIN are undefined while the ring is off
    logic off_level      = 1'bx;
    logic lockwin_forced = 1'b1;

    // First DIVM rise after a release, in DIVM periods; the fraction keeps
    // DIVM edges off the REF edges
    real release_periods = 1.3;

    // Delay of the first DIVM edge when the ring starts already released
    real start_delay_ns = 0.0;

    function automatic real ring_hz();
        if (pump_en === 1'b1) return 2.0 * m * 50.0e6 * (1.0 + loop_error);
        return band_low_hz + band * band_step_hz;
    endfunction

    function automatic real half_period_ns();
        return 0.5e9 * m / ring_hz();
    endfunction

    initial begin
        divm = 1'bx;
        forever begin
            if (vco_en !== 1'b1) begin
                divm = off_level;
                @(vco_en);
            end else if (div_rstb !== 1'b1) begin
                // the divider holds DIVM low in reset and for a while after the release
                divm = 1'b0;
                @(div_rstb or vco_en);
                if (div_rstb === 1'b1 && vco_en === 1'b1)
                    #(2.0 * half_period_ns() * (release_periods - 0.5));
            end else begin
                if (divm !== 1'b0 && divm !== 1'b1) begin
                    divm = 1'b1;
                    #(start_delay_ns);
                end
                #(half_period_ns());
                if (vco_en === 1'b1 && div_rstb === 1'b1) divm = ~divm;
            end
        end
    end

    // LOCKWIN is high with the PFD held off, and with the loop closed when
    // the loop error is under 0.1 %
    always_comb begin
        if (vco_en !== 1'b1)
            lockwin = off_level;
        else if (pump_en !== 1'b1)
            lockwin = 1'b1;
        else
            lockwin = lockwin_forced && loop_error < 1.0e-3 && loop_error > -1.0e-3;
    end

endmodule
