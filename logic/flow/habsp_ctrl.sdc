# Constraints of habsp_ctrl, a block beside the PLL's analog parts
set ref_period  20.0
set divm_period [expr {6.0 / 1.042}]
set vco_period  [expr {1.0 / 1.042}]

# Clocks
#
# DIVM is timed at the ring's fastest at the ff sign-off corner (1,042 MHz in
# band 15 at 1.1 V), over M = 6; with fast transistors at 125 C the ring runs
# faster, which the flow has not timed. REF and DIVM are not put in
# asynchronous clock groups, because OpenSTA would then drop both crossings
# below from timing.
create_clock -name REF  -period $ref_period  [get_ports ref_clk]
create_clock -name DIVM -period $divm_period [get_ports divm]
set_clock_uncertainty 0.1 [all_clocks]
set_clock_transition 0.15 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Register bus
#
# We assume the bus master is REF-clocked logic next to the block. Its data
# arrive 0.5 to 8 ns after the REF edge, and reg_rdata must settle 8 ns
# before the next edge.
set bus_inputs [get_ports {reg_write reg_addr* reg_wdata*}]
set_input_delay -clock REF -max 8.0 $bus_inputs
set_input_delay -clock REF -min 0.5 $bus_inputs
set_output_delay -clock REF -max 8.0 [get_ports reg_rdata*]
set_output_delay -clock REF -min 0.0 [get_ports reg_rdata*]

# Analog controls
#
# The controls drive the analog blocks beside the block, and 2 ns are left
# for the wires to them. M leaves on the falling REF edge, so it has the
# remaining 8 ns of the half cycle to settle before DIV_RSTB rises.
set analog_outputs [get_ports {bias_en vco_en pump_en div_rstb pre gear band* m* lock cal_fail}]
set_output_delay -clock REF -max 2.0 $analog_outputs
set_output_delay -clock REF -min 0.0 $analog_outputs

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Asynchronous inputs
#
# rst_n is released through the reset synchroniser, and LOCKWIN through its
# own two flops.
set_false_path -from [get_ports {rst_n lockwin}]

# Gray count into its synchroniser
#
# Only one bit moves per DIVM edge, and that holds at the synchroniser as long
# as every bit arrives within one DIVM period. Both clock latencies count as on
# an ordinary path, DIVM's against the bound and REF's at the synchroniser for it.
set gray_capture_pins [get_pins divm_gray_meta*/D]
set_max_delay $divm_period -from [get_clocks DIVM] -to $gray_capture_pins
set_false_path -hold -from [get_clocks DIVM] -to $gray_capture_pins

# Release of DIV_RSTB at the count flops
#
# One flop drives both the div_rstb port and the count's reset pins. The
# divider makes its first DIVM edge at least two VCO periods after it sees the
# release, and that edge reaches the count flops through the divm port and
# the DIVM tree. Everything from the REF edge to the flop's Q is common to
# both sides, so we bound the flop's clock-to-Q, the reset net and the
# recovery time by two VCO periods, with clock latencies left out. The wires
# to the divider and back, the output path and the DIVM tree latency are
# left as margin.
set release_flop [get_fanin -to [get_ports div_rstb] -startpoints_only -only_cells]
set count_reset_pins [all_registers -clock DIVM -async_pins]
set_max_delay [expr {2.0 * $vco_period}] -ignore_clock_latency -from $release_flop -to $count_reset_pins
set_false_path -hold -from $release_flop -to $count_reset_pins

# While the count is held in reset, DIVM is held low by the divider, so the
# clear of the count flops is captured by no DIVM edge. This matters only to
# a timer with the clear arcs enabled.
set count_reset_names [lmap pin $count_reset_pins {get_full_name $pin}]
set count_data_pins {}
foreach pin [all_registers -clock DIVM -data_pins] {
    if {[get_full_name $pin] ni $count_reset_names} {
        lappend count_data_pins $pin
    }
}
set_false_path -through $count_reset_pins -to $count_data_pins
