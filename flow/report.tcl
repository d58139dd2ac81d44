# Sign-off timing of the routed th_sequencer at one Liberty corner, with the flow's parasitics
foreach name {FLOW_RESULTS FLOW_LIBERTY FLOW_SDC FLOW_REPORT} {
    if {![info exists ::env($name)]} {
        error "report.tcl: $name is not set"
    }
}
set results $::env(FLOW_RESULTS)

# One corner a session
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Every endpoint must be constrained and every register clocked
with_output_to_variable warnings {
    check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay \
        -multiple_clock -loops -generated_clocks
}
puts $warnings
set warning_lines [llength [lsearch -all -not [split $warnings "\n"] {}]]

# Every driven net must carry the flow's parasitics. The clock tree's dummy loads drive no net.
set block [ord::get_db_block]
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
    if {[regexp {^\s+(\S+)$} $line -> pin]} {
        set iterm [$block findITerm $pin]
        if {$iterm eq "NULL" || [$iterm getNet] ne "NULL"} {
            puts "unannotated: $pin"
            incr unannotated
        }
    }
}

set report [open $::env(FLOW_REPORT) w]
puts $report "liberty = $::env(FLOW_LIBERTY)"
puts $report "constraint_warnings = $warning_lines"
puts $report "unannotated_nets = $unannotated"
puts $report "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns = [format %.4f [worst_slack -min]]"

# Area and size
set micron [$block getDbUnitsPerMicron]
set area 0.0
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} {
        continue
    }
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
    incr cells
}
set die [$block getDieArea]
set core [$block getCoreArea]
puts $report "cells = $cells"
puts $report "area_um2 = [format %.1f $area]"
puts $report "die_um = [format %.2f [expr {double([$die dx]) / $micron}]] x [format %.2f [expr {double([$die dy]) / $micron}]]"
puts $report "core_um = [format %.2f [expr {double([$core dx]) / $micron}]] x [format %.2f [expr {double([$core dy]) / $micron}]]"
close $report

# Worst paths for the reader
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
