package require Tcl 8.6
package require wavrel_measure
package provide wavrel_sampler 1.0

namespace eval wavrel {
    namespace export held coherent_bins sample_thd shortest_passing
}

# a record read at given instants, by straight lines between its points
proc wavrel::held {times values instants} {
    CheckRecord $times $values
    Numbers instants $instants
    Increasing instants $instants
    set first [lindex $times 0]
    set last [lindex $times end]
    if {[lindex $instants 0] < $first || [lindex $instants end] > $last} {
        Fail "instants [lindex $instants 0] to [lindex $instants end] s are not inside the record ($first to $last s)"
    }

    set result {}
    set end [expr {[llength $times] - 2}]
    foreach instant $instants {
        set index [lsearch -sorted -real -bisect $times $instant]
        set index [expr {min(max($index, 0), $end)}]
        set next [expr {$index + 1}]
        lappend result [Interp [lindex $times $index] [lindex $times $next] \
            [lindex $values $index] [lindex $values $next] $instant]
    }
    return $result
}

# bins of the fundamental and of harmonics 2 to harmonics, folded into the first half of the record
proc wavrel::coherent_bins {count cycles harmonics} {
    foreach {name value least} [list count $count 8 cycles $cycles 1 harmonics $harmonics 2] {
        if {![string is integer -strict $value] || $value < $least} {
            Fail "$name must be a whole number of at least $least, not [list $value]"
        }
    }
    if {2 * $cycles >= $count} {
        Fail "$cycles cycles in $count samples is at or above half the sample rate"
    }

    set bins {}
    set taken [dict create 0 "dc"]
    for {set order 1} {$order <= $harmonics} {incr order} {
        set bin [expr {($order * $cycles) % $count}]
        set bin [expr {min($bin, $count - $bin)}]
        if {[dict exists $taken $bin]} {
            Fail "harmonic $order of $cycles cycles in $count samples falls in bin $bin with [dict get $taken $bin]"
        }
        if {2 * $bin == $count} {
            Fail "harmonic $order of $cycles cycles in $count samples falls in the bin at half the sample rate"
        }
        dict set taken $bin [expr {$order == 1 ? "the fundamental" : "harmonic $order"}]
        lappend bins $bin
    }
    return $bins
}

# thd of a coherently sampled sequence that holds exactly cycles periods of its fundamental
proc wavrel::sample_thd {samples cycles {harmonics 9}} {
    variable pi
    set count [Numbers samples $samples 8]
    set bins [coherent_bins $count $cycles $harmonics]

    set amplitudes {}
    foreach bin $bins {
        set step [expr {2.0 * $pi * $bin / $count}]
        set re 0.0
        set im 0.0
        set index 0
        foreach value $samples {
            set re [expr {$re + $value * cos($step * $index)}]
            set im [expr {$im - $value * sin($step * $index)}]
            incr index
        }
        lappend amplitudes [expr {2.0 * hypot($re, $im) / $count}]
    }
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0} {
        Fail "no fundamental in bin [lindex $bins 0]"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude * $amplitude}]
    }
    if {$power <= 0} {
        Fail "no harmonic content, distortion is below the numerical floor"
    }
    dict create thd_dbc [expr {20.0 * log10(sqrt($power) / $fundamental)}] \
        fundamental $fundamental harmonics [lrange $amplitudes 1 end] bins $bins
}

# shortest setting in lo to hi whose figure meets limit (at most), by bisection in whole units.
# the search takes the figure to fall as the setting grows, so a miss at hi ends it, and lo is
# tried only when every step has passed.
proc wavrel::shortest_passing {evaluate lo hi steps limit} {
    foreach {name value} [list lo $lo hi $hi steps $steps] {
        if {![string is integer -strict $value] || $value < 0} {
            Fail "$name must be a whole number of at least 0, not [list $value]"
        }
    }
    if {$lo >= $hi} {
        Fail "empty range $lo to $hi"
    }
    set limit [Scalar limit $limit]

    set tried {}
    set measure {setting {
        upvar 1 tried tried evaluate evaluate
        if {[catch {uplevel 2 [linsert $evaluate end $setting]} figure]} {
            ::wavrel::Fail "evaluate failed at $setting: $figure"
        }
        if {![::wavrel::IsFinite $figure]} {
            ::wavrel::Fail "evaluate returned [list $figure] at $setting, not a number"
        }
        lappend tried $setting $figure
        return $figure
    }}

    set shortest ""
    if {[apply $measure $hi] <= $limit} {
        set shortest $hi
        set failing $lo
        for {set step 0} {$step < $steps} {incr step} {
            set middle [expr {($failing + $shortest) / 2}]
            if {$middle == $failing} {
                break
            }
            if {[apply $measure $middle] <= $limit} {
                set shortest $middle
            } else {
                set failing $middle
            }
        }
        if {$failing == $lo && [apply $measure $lo] <= $limit} {
            set shortest $lo
        }
    }

    set best ""
    foreach {setting figure} $tried {
        if {$best eq "" || $figure < $bestFigure} {
            set best $setting
            set bestFigure $figure
        }
    }
    dict create met [expr {$shortest ne ""}] shortest $shortest \
        best $best best_figure $bestFigure tried $tried
}
