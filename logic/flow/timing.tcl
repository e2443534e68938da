# Sign-off timing of the routed habsp_ctrl at one corner, with the extracted parasitics
set results $::env(HABSP_RESULTS)
set corner  $::env(HABSP_CORNER)
set figures [open $::env(HABSP_FIGURES) w]

proc figure {name value} {
    puts $::figures "$name = $value"
}

read_db $results/6_final.odb
read_liberty $::env(HABSP_LIBERTY)
read_sdc $::env(HABSP_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# The reset of the count flops reaches the Gray bits through their clear arcs,
# and that path into the synchroniser is timed as a REF path.
set sta_preset_clear_arcs_enabled 1

# Late delays grow and early ones shrink: at the slow corner the launch clock
# and data run 5 % slow against a capture clock 5 % fast, and at the fast
# corner the reverse.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Worst path into each bounded endpoint from its own source. The source must
# be given, because the Gray bits also see REF paths through the clear arcs,
# which would stand in for a dropped DIVM path.
proc bounded_endpoints {label from pins} {
    set found {}
    set worst ""
    foreach pin $pins {
        set ends [find_timing_paths -from $from -to $pin -path_delay max -group_path_count 1]
        if {[llength $ends] == 0} {
            puts "no path to [get_full_name $pin]"
            continue
        }
        lappend found [get_full_name $pin]
        set slack [get_property [lindex $ends 0] slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    figure ${label}_endpoints [llength $pins]
    figure ${label}_paths [llength $found]
    if {$worst ne ""} {
        figure ${label}_slack_ns [format %.3f $worst]
    }
}

# Both checks at both corners. Setup binds at the slow corner and hold at the
# fast one, and those get the full reports.
figure setup_slack_ns [format %.3f [worst_slack -max]]
figure hold_slack_ns [format %.3f [worst_slack -min]]

if {$corner eq "slow"} {
    report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
    report_checks -path_delay min -group_path_count 5 -format end
    report_checks -path_delay max -to [get_pins divm_gray_meta*/D] -format full_clock_expanded
    report_checks -path_delay max -to [all_registers -clock DIVM -async_pins] -format full_clock_expanded

    set release_flop [get_fanin -to [get_ports div_rstb] -startpoints_only -only_cells]
    bounded_endpoints gray [get_clocks DIVM] [get_pins divm_gray_meta*/D]
    bounded_endpoints release $release_flop [all_registers -clock DIVM -async_pins]

    # Size without the fill
    set block [ord::get_db_block]
    set dbu [$block getDbUnitsPerMicron]
    set cells 0
    set area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master isFiller]} {
            continue
        }
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
    }
    figure cells $cells
    figure area_um2 [format %.1f $area]

    figure antenna_violations [check_antennas -report_file $::env(HABSP_ANTENNA_REPORT)]
} else {
    report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
    report_checks -path_delay max -group_path_count 5 -format end
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

close $figures
