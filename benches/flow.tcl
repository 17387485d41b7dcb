lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench
package require wavrel_flow

namespace eval flow {
    namespace import ::wavrel::bench::*
    variable stage [file join ihp-sg13g2 wavrel_cal base]
}

proc flow::step {name seconds args} {
    set log [file join [dir] $name.log]
    if {[catch {exec timeout $seconds {*}$args > $log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "wavrel: $name timed out after $seconds s; see $log"
        }
        error "wavrel: $name failed: $message; see $log"
    }
    return $log
}

proc flow::main {} {
    variable stage
    set root $::wavrel::bench::root

    # stock flow, from an empty folder because make would reuse older results
    set work [file join [dir] flow]
    file delete -force $work
    step flow 1500 tclsh [file join $root flow run.tcl] $work
    set reports [file join $work reports $stage]
    set logs [file join $work logs $stage]
    set route [wavrel::flow::route [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]]
    set area [wavrel::flow::design_area [file join $logs 6_report.log]]

    # OpenSTA, one corner a run
    set ::env(WAVREL_RESULTS) [file join $work results $stage]
    set timing {}
    foreach corner {slow fast} {
        set ::env(WAVREL_CORNER) $corner
        set log [step sta_$corner 300 sta -no_init -exit [file join $root flow sta.tcl]]
        set report [wavrel::flow::sta_report $log]
        if {[dict get $report corner] ne $corner} {
            error "wavrel: $log reports corner [dict get $report corner], not $corner"
        }
        lappend timing $report
    }
    set worst [wavrel::flow::worst_slacks $timing]

    # antenna nets are routing violations as well
    figure drc_violations [dict get $route violations]
    figure antenna_nets [dict get $route antenna_nets]
    figure route_violations [expr {[dict get $route violations] + [dict get $route antenna_nets]}]
    figure setup_slack_ns [dict get $worst setup_ns]
    figure hold_slack_ns [dict get $worst hold_ns]
    set limits 0
    foreach report $timing {
        set corner [dict get $report corner]
        figure setup_slack_${corner}_ns [dict get $report setup_ns]
        figure hold_slack_${corner}_ns [dict get $report hold_ns]
        figure limit_violations_$corner [dict get $report limit_violations]
        incr limits [dict get $report limit_violations]
    }
    figure limit_violations $limits
    figure cell_count [dict get [lindex $timing 0] cells]
    figure area_um2 [dict get $area area_um2]
    figure utilization_pct [dict get $area utilization_pct]
}

wavrel::bench::main flow::main
