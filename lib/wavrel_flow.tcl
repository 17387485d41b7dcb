package require Tcl 8.6
package require wavrel_measure
package provide wavrel_flow 1.0

namespace eval wavrel::flow {
    namespace export route sta_report design_area worst_slacks

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc wavrel::flow::Slurp {path} {
    if {![file isfile $path]} {
        wavrel::Fail "no such file: $path"
    }
    if {[catch {open $path r} channel]} {
        wavrel::Fail "cannot open $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc wavrel::flow::Single {path text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    set count [expr {[llength $matches] / 2}]
    if {$count != 1} {
        wavrel::Fail "$path has $count lines of $what, exactly 1 is needed"
    }
    return [lindex $matches 1]
}

# detailed routing

# the router writes an empty report when it leaves no violation, so the count
# is also taken from its log, and the two must agree
proc wavrel::flow::route {report log} {
    variable number

    set bbox "^\\s+bbox = \\(\\s*$number,\\s*$number\\s*\\) - \\(\\s*$number,\\s*$number\\s*\\) on Layer \\S+\\s*\$"
    set count 0
    set open 0
    set lineNumber 0
    foreach line [split [Slurp $report] \n] {
        incr lineNumber
        if {[string is space $line]} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            if {$open} {
                wavrel::Fail "$report line $lineNumber: a violation starts before the last one had its bbox"
            }
            incr count
            set open 1
        } elseif {$open && [regexp {^\s+(srcs|comment):} $line]} {
            continue
        } elseif {$open && [regexp $bbox $line]} {
            set open 0
        } else {
            wavrel::Fail "$report line $lineNumber: unreadable line [list $line]"
        }
    }
    if {$open} {
        wavrel::Fail "$report ends inside a violation (truncated)"
    }

    # log of the routing step
    set text [Slurp $log]
    set counts [regexp -all -indices -inline -line {Number of violations = ([0-9]+)} $text]
    if {![llength $counts]} {
        wavrel::Fail "$log has no count of violations"
    }
    lassign [lindex $counts end-1] last
    set logged [string range $text {*}[lindex $counts end]]
    set complete [regexp -all -indices -inline -line {DRT-0198\] Complete detail routing} $text]
    if {![llength $complete] || [lindex $complete end 0] < $last} {
        wavrel::Fail "$log: detailed routing did not complete after its last count"
    }
    if {$logged != $count} {
        wavrel::Fail "$report lists $count violations, but $log ends with $logged"
    }

    # the antenna check runs after global and after detailed routing, and the last one counts
    set antennas {}
    foreach line [regexp -all -inline -line {^.*ANT-0002\].*$} $text] {
        if {![regexp {ANT-0002\] Found ([0-9]+) net violations\.?\s*$} $line - nets]} {
            wavrel::Fail "$log: unreadable antenna line [list [string trim $line]]"
        }
        lappend antennas $nets
    }
    if {![llength $antennas]} {
        wavrel::Fail "$log has no antenna check"
    }
    return [dict create violations $count antenna_nets [lindex $antennas end]]
}

# OpenSTA

proc wavrel::flow::sta_report {path} {
    variable number

    set text [Slurp $path]
    if {[regexp -line {^Error.*$} $text line]} {
        wavrel::Fail "$path: [string trim $line]"
    }
    set unit [Single $path $text {^\s*time\s+(\S+)\s*$} "time unit"]
    if {$unit ne "1ns"} {
        wavrel::Fail "$path: time unit is $unit, not 1ns"
    }

    set corner [Single $path $text {^corner\s+(\S+)\s*$} "corner"]
    set result [dict create corner $corner]
    foreach {key sense} {setup_ns max hold_ns min} {
        set value [Single $path $text "^worst slack $sense\\s+(\\S+)\\s*\$" "worst $sense slack"]
        if {![regexp "^$number\$" $value]} {
            wavrel::Fail "$path: worst $sense slack is [list $value], not a finite number (no constrained path?)"
        }
        dict set result $key [expr {double($value)}]
    }

    set cells [Single $path $text {^cells\s+(\S+)\s*$} "cell count"]
    if {![string is digit -strict $cells] || $cells == 0} {
        wavrel::Fail "$path: cell count is [list $cells]"
    }
    dict set result cells [scan $cells %d]

    # report_check_types marks each limit that it breaks
    set limits 0
    foreach line [regexp -all -inline -line {^.*\(VIOLATED\)\s*$} $text] {
        if {![regexp {slack \(VIOLATED\)} $line]} {
            incr limits
        }
    }

    # sta.tcl prints the count of each limit check, which must agree with the violators listed
    set counted 0
    foreach check {slew capacitance fanout} {
        set value [Single $path $text "^max $check violations\\s+(\\S+)\\s*\$" "max $check violations"]
        if {![string is digit -strict $value]} {
            wavrel::Fail "$path: max $check violations is [list $value], not a count"
        }
        incr counted [scan $value %d]
    }
    if {$counted != $limits} {
        wavrel::Fail "$path counts $counted limit violations but lists $limits"
    }
    dict set result limit_violations $counted

    # every driver must carry its parasitics from the spef, except one that drives no load
    set total [Single $path $text {^Found (\S+) unannotated drivers\.\s*$} "unannotated drivers"]
    if {![string is digit -strict $total]} {
        wavrel::Fail "$path: [list $total] unannotated drivers is not a count"
    }
    set lines [split $text \n]
    set index [lsearch -regexp $lines {^Found \S+ unannotated drivers\.}]
    set listed {}
    foreach line [lrange $lines $index+1 end] {
        if {![regexp {^\s+(\S+)\s*$} $line - pin]} {
            break
        }
        lappend listed $pin
    }
    if {[llength $listed] != $total} {
        wavrel::Fail "$path lists [llength $listed] of its $total unannotated drivers"
    }
    set unloaded [lmap {- pin} [regexp -all -inline -line {^unloaded driver (\S+)\s*$} $text] {set pin}]
    set loaded [lmap pin $listed {expr {$pin in $unloaded ? [continue] : $pin}}]
    if {[llength $loaded]} {
        wavrel::Fail "$path: [llength $loaded] unannotated drivers with loads ([join $loaded {, }])"
    }
    set partial [Single $path $text {^Found (\S+) partially unannotated drivers\.\s*$} "partially unannotated drivers"]
    if {![string is digit -strict $partial]} {
        wavrel::Fail "$path: [list $partial] partially unannotated drivers is not a count"
    }
    if {$partial != 0} {
        wavrel::Fail "$path: $partial partially unannotated drivers in the parasitic annotation"
    }
    return $result
}

proc wavrel::flow::worst_slacks {reports} {
    if {[llength $reports] < 1} {
        wavrel::Fail "no corner to judge"
    }
    set corners [lmap report $reports {dict get $report corner}]
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        wavrel::Fail "a corner is reported twice ($corners)"
    }
    set result {}
    foreach key {setup hold} {
        set values [lmap report $reports {dict get $report ${key}_ns}]
        set index [wavrel::worst $values min]
        dict set result ${key}_ns [lindex $values $index]
        dict set result ${key}_corner [lindex $corners $index]
    }
    return $result
}

proc wavrel::flow::design_area {log} {
    variable number

    set text [Slurp $log]
    set matches [regexp -all -inline -line "^Design area ($number) um\\^2 ($number)% utilization\\.\\s*\$" $text]
    if {![llength $matches]} {
        wavrel::Fail "$log has no design area"
    }
    lassign [lrange $matches end-1 end] area utilization
    return [dict create area_um2 [expr {double($area)}] utilization_pct [expr {double($utilization)}]]
}
