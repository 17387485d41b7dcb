# usage: WAVREL_RESULTS=DIR WAVREL_CORNER=slow|fast sta -no_init -exit flow/sta.tcl

set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
set flow [file dirname [file normalize [info script]]]
set results $env(WAVREL_RESULTS)
set corner $env(WAVREL_CORNER)
if {![dict exists $libraries $corner]} {
    error "sta: unknown corner $corner"
}

# routed design
read_liberty [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib [dict get $libraries $corner]]
read_verilog [file join $results 6_final.v]
link_design wavrel_cal
read_spef [file join $results 6_final.spef]

# constraints, with the clock tree as built
source [file join $flow wavrel_cal.sdc]
if {[llength [all_clocks]] != 1} {
    error "sta: expected the one clock clk, found [llength [all_clocks]]"
}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# reports
puts "corner $corner"
report_units
report_parasitic_annotation -report_unannotated

# the clock tree's dummy loads drive no net, so they have no parasitics to annotate
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] ne "output"} {
        continue
    }
    set net [$pin net]
    if {$net eq "NULL" || (![llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
            && ![llength [get_ports -quiet -of_objects $net]])} {
        puts "unloaded driver [get_full_name $pin]"
    }
}
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"
puts "cells [llength [get_cells *]]"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
