package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require wavrel_flow
set cases [file join $here cases flow]

proc case {name} {
    file join $::cases $name
}

proc sta {name} {
    wavrel::flow::sta_report [case $name]
}

# detailed routing: the report and the router's log must agree

test route-clean {an empty report and a log ending at 0 violations} -body {
    wavrel::flow::route [case drc_clean.rpt] [case route_clean.log]
} -result {violations 0 antenna_nets 0}

test route-three {three listed violations, and the last antenna count} -body {
    wavrel::flow::route [case drc_three.rpt] [case route_three.log]
} -result {violations 3 antenna_nets 2}

test route-disagree-more {a report with 3 against a log ending at 0} -body {
    wavrel::flow::route [case drc_three.rpt] [case route_clean.log]
} -returnCodes error -match glob -result {*lists 3 violations*ends with 0}

test route-disagree-fewer {an empty report against a log ending at 3} -body {
    wavrel::flow::route [case drc_clean.rpt] [case route_three.log]
} -returnCodes error -match glob -result {*lists 0 violations*ends with 3}

test route-garbled {a bbox with a stray character} -body {
    wavrel::flow::route [case drc_garbled.rpt] [case route_clean.log]
} -returnCodes error -match glob -result {*line 6: unreadable line*}

test route-truncated {a report that stops inside a violation} -body {
    wavrel::flow::route [case drc_truncated.rpt] [case route_clean.log]
} -returnCodes error -match glob -result {*truncated*}

test route-no-count {a log without a count of violations} -body {
    wavrel::flow::route [case drc_clean.rpt] [case route_no_count.log]
} -returnCodes error -match glob -result {*no count of violations}

test route-rerun {a log whose last count comes after the last completed routing} -body {
    wavrel::flow::route [case drc_clean.rpt] [case route_rerun.log]
} -returnCodes error -match glob -result {*did not complete after its last count}

test route-no-antenna {a log without the antenna check} -body {
    wavrel::flow::route [case drc_clean.rpt] [case route_no_antenna.log]
} -returnCodes error -match glob -result {*no antenna check}

test route-antenna-garbled {an antenna count that is not a number} -body {
    wavrel::flow::route [case drc_clean.rpt] [case route_antenna_garbled.log]
} -returnCodes error -match glob -result {*unreadable antenna line*1O net violations*}

test route-missing {a report that is not there} -body {
    wavrel::flow::route [case drc_none.rpt] [case route_clean.log]
} -returnCodes error -match glob -result {wavrel: no such file:*drc_none.rpt}

# OpenSTA reports

test sta-slow {the slow corner's slacks and cell count} -body {
    sta sta_slow.log
} -result {corner slow setup_ns 98.363 hold_ns 0.446 cells 1004 limit_violations 0}

test sta-violated {a negative slack and two broken limits, the slack line not counted} -body {
    sta sta_violated.log
} -result {corner slow setup_ns -1.25 hold_ns 0.031 cells 212 limit_violations 2}

test sta-fanout {a fanout violation alone} -body {
    dict get [sta sta_fanout.log] limit_violations
} -result 1

test sta-limits-garbled {a limit count that is not a number} -body {
    sta sta_limits_garbled.log
} -returnCodes error -match glob -result {*max capacitance violations is two, not a count}

test sta-no-limits {a report without the limit counts} -body {
    sta sta_no_limits.log
} -returnCodes error -match glob -result {*has 0 lines of max slew violations, exactly 1 is needed}

test sta-limits-disagree {two slew violators listed against a count of one} -body {
    sta sta_limits_disagree.log
} -returnCodes error -match glob -result {*counts 1 limit violations but lists 2}

test sta-unloaded {unannotated drivers that drive no load, as the clock tree's dummy loads} -body {
    dict get [sta sta_unloaded.log] setup_ns
} -result 98.363

test sta-unannotated {unannotated drivers with loads fail the report} -body {
    sta sta_unannotated.log
} -returnCodes error -match glob -result {*: 2 unannotated drivers with loads (_214_/X, _305_/Y)}

test sta-unannotated-short {a list of unannotated drivers shorter than its count} -body {
    sta sta_unannotated_short.log
} -returnCodes error -match glob -result {*lists 2 of its 3 unannotated drivers}

test sta-partially-unannotated {a partially unannotated driver fails the report} -body {
    sta sta_partially_unannotated.log
} -returnCodes error -match glob -result {*: 1 partially unannotated drivers in the parasitic annotation}

test sta-no-annotation {a report without the annotation section} -body {
    sta sta_no_annotation.log
} -returnCodes error -match glob -result {*has 0 lines of unannotated drivers, exactly 1 is needed}

test sta-annotation-garbled {an annotation count that is not a number} -body {
    sta sta_annotation_garbled.log
} -returnCodes error -match glob -result {*- unannotated drivers is not a count}

test sta-no-path {an unconstrained design reports INF} -body {
    sta sta_no_path.log
} -returnCodes error -match glob -result {*worst max slack is INF, not a finite number*}

test sta-unit {a report in ps} -body {
    sta sta_ps.log
} -returnCodes error -match glob -result {*time unit is 1ps, not 1ns}

test sta-error {an error line in the report} -body {
    sta sta_error.log
} -returnCodes error -match glob -result {*Error: wavrel_cal.sdc, 4 get_ports clk not found.}

test sta-two {two lines of worst setup slack} -body {
    sta sta_two_worst.log
} -returnCodes error -match glob -result {*has 2 lines of worst max slack, exactly 1 is needed}

test sta-no-cells {a report without the cell count} -body {
    sta sta_no_cells.log
} -returnCodes error -match glob -result {*has 0 lines of cell count*}

test sta-missing {a report that is not there} -body {
    sta sta_none.log
} -returnCodes error -match glob -result {wavrel: no such file:*}

# worst over the corners: setup is worst at slow, hold at fast, in either order

test worst-slow-first {slow then fast} -body {
    wavrel::flow::worst_slacks [list [sta sta_slow.log] [sta sta_fast.log]]
} -result {setup_ns 98.363 setup_corner slow hold_ns 0.189 hold_corner fast}

test worst-fast-first {fast then slow} -body {
    wavrel::flow::worst_slacks [list [sta sta_fast.log] [sta sta_slow.log]]
} -result {setup_ns 98.363 setup_corner slow hold_ns 0.189 hold_corner fast}

test worst-negative {a negative setup slack wins over positive ones} -body {
    wavrel::flow::worst_slacks [list [sta sta_fast.log] [sta sta_violated.log]]
} -match glob -result {setup_ns -1.25 setup_corner slow hold_ns 0.031 *}

test worst-twice {one corner reported twice} -body {
    wavrel::flow::worst_slacks [list [sta sta_slow.log] [sta sta_slow.log]]
} -returnCodes error -match glob -result {*reported twice*}

test worst-none {no report} -body {
    wavrel::flow::worst_slacks {}
} -returnCodes error -result {wavrel: no corner to judge}

# design area: the last report in the log

test area-last {the final report_design_area line} -body {
    wavrel::flow::design_area [case report_area.log]
} -result {area_um2 14740.0 utilization_pct 38.0}

test area-none {a log without a design area} -body {
    wavrel::flow::design_area [case report_no_area.log]
} -returnCodes error -match glob -result {*has no design area}

cleanupTests
