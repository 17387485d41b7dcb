package require Tcl 8.6
package require wavrel_measure
package provide wavrel_model 1.0

namespace eval wavrel {
    namespace export fit_centre model_centre code_for edge_check kick_size
}

# 1/f0 = 2 pi r_eff (c_fixed + code c_unit) is a straight line in the code; c_unit is the
# drawn unit, so r_eff also carries the capacitor corner
proc wavrel::fit_centre {codes freqs c_unit} {
    set count [Numbers codes $codes 2]
    SameLength "code and frequency" $codes $freqs
    Numbers frequencies $freqs 2
    Positive frequencies $freqs
    set c_unit [Scalar c_unit $c_unit]
    if {$c_unit <= 0} {
        Fail "c_unit must be positive, not $c_unit"
    }
    if {[llength [lsort -unique -real $codes]] < 2} {
        Fail "the fit needs at least two different codes, not [list $codes]"
    }

    # least squares of the period against the code
    set sx 0.0
    set sy 0.0
    foreach code $codes freq $freqs {
        set sx [expr {$sx + $code}]
        set sy [expr {$sy + 1.0 / $freq}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach code $codes freq $freqs {
        set sxx [expr {$sxx + ($code - $mx) ** 2}]
        set sxy [expr {$sxy + ($code - $mx) * (1.0 / $freq - $my)}]
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$my - $slope * $mx}]
    if {$slope <= 0 || $intercept <= 0} {
        Fail "centre frequency does not fall with the code (period $intercept s + $slope s a code)"
    }

    set r_eff [expr {$slope / (2.0 * $::wavrel::pi * $c_unit)}]
    set c_fixed [expr {$intercept / (2.0 * $::wavrel::pi * $r_eff)}]
    set residual 0.0
    foreach code $codes freq $freqs {
        set error [expr {100.0 * ([model_centre $r_eff $c_fixed $c_unit $code] / $freq - 1.0)}]
        if {abs($error) > abs($residual)} {
            set residual $error
        }
    }
    dict create r_eff $r_eff c_fixed $c_fixed c_unit $c_unit residual_pct $residual
}

proc wavrel::model_centre {r_eff c_fixed c_unit code} {
    expr {1.0 / (2.0 * $::wavrel::pi * $r_eff * ($c_fixed + $code * $c_unit))}
}

proc wavrel::code_for {fit target lo hi} {
    set target [Scalar target $target]
    if {$target <= 0} {
        Fail "target frequency must be positive, not $target"
    }
    dict with fit {}
    set exact [expr {(1.0 / (2.0 * $::wavrel::pi * $r_eff * $target) - $c_fixed) / $c_unit}]
    set best $lo
    set bestError Inf
    foreach code [list [expr {int(floor($exact))}] [expr {int(ceil($exact))}] $lo $hi] {
        if {$code < $lo || $code > $hi} continue
        set error [expr {abs([model_centre $r_eff $c_fixed $c_unit $code] - $target)}]
        if {$error < $bestError} {
            set best $code
            set bestError $error
        }
    }
    return $best
}

# osc edges against the oscillation at out: the window runs from half a period after the
# first rising crossing of out through signal ground to half a period after the last, so
# each period in it must hold exactly one rising edge of osc
proc wavrel::edge_check {times out vcm osc threshold t_from} {
    set crossings [edges $times $out $vcm rise $t_from]
    if {[llength $crossings] < 3} {
        Fail "[llength $crossings] rising crossings of out after $t_from s, at least 3 are needed"
    }
    set half [expr {([lindex $crossings end] - [lindex $crossings 0]) / ([llength $crossings] - 1) / 2.0}]

    # the last period must end inside the record
    if {[lindex $crossings end] + $half > [lindex $times end]} {
        set crossings [lrange $crossings 0 end-1]
    }
    set periods [expr {[llength $crossings] - 1}]
    set from [expr {[lindex $crossings 0] + $half}]
    set to [expr {[lindex $crossings end] + $half}]

    set seen 0
    foreach edge [edges $times $osc $threshold rise] {
        if {$edge > $from && $edge <= $to} {
            incr seen
        }
    }
    dict create expected $periods seen $seen from $from to $to
}

proc wavrel::kick_size {times values t_edge window} {
    CheckRecord $times $values
    set t_edge [Scalar t_edge $t_edge]
    set window [Scalar window $window]
    if {$window <= 0} {
        Fail "window must be positive, not $window"
    }
    set end [expr {$t_edge + $window}]
    if {$t_edge <= [lindex $times 0] || $end > [lindex $times end]} {
        Fail "edge $t_edge s and window $window s are not inside the record ([lindex $times 0] to [lindex $times end] s)"
    }
    set index [lsearch -sorted -real -bisect $times $t_edge]
    set start [Interp [lindex $times $index] [lindex $times $index+1] [lindex $values $index] [lindex $values $index+1] $t_edge]
    set largest 0.0
    foreach time $times value $values {
        if {$time > $t_edge && $time <= $end && abs($value - $start) > abs($largest)} {
            set largest [expr {$value - $start}]
        }
    }
    return $largest
}

namespace eval wavrel {
    variable model_source [file normalize [file join [file dirname [info script]] .. model wavrel.va]]
    variable model_parameters {r_eff c_fixed c_unit q_mid q_step gain_db ratio q_osc amplitude kick isolation r_in r_out r_vcm idd v_logic v_square v_offset}
    namespace export model_osdi model_card model_pins model_instance
}

# the model is compiled into each run's own folder, so that a run never simulates an older build
proc wavrel::model_osdi {folder} {
    variable model_source
    if {![file isfile $model_source]} {
        Fail "no model source at $model_source"
    }
    if {[catch {exec which openvaf}]} {
        Fail "openvaf is not on the PATH"
    }
    set target [file join [file normalize $folder] wavrel.osdi]
    if {[catch {exec openvaf $model_source -o $target 2>@1} message] || ![file isfile $target]} {
        Fail "openvaf failed on $model_source: $message"
    }
    return $target
}

proc wavrel::model_card {name parameters} {
    variable model_parameters
    set words [list .model $name wavrel]
    dict for {key value} $parameters {
        if {$key ni $model_parameters} {
            Fail "the model wavrel has no parameter [list $key]"
        }
        lappend words "$key=[format %.9g [Scalar $key $value]]"
    }
    return [join $words]
}

proc wavrel::model_pins {{source ""}} {
    variable model_source
    if {$source eq ""} {
        set source $model_source
    }
    if {![file isfile $source]} {
        Fail "no model source at $source"
    }
    set file [open $source]
    set text [read $file]
    close $file
    set modules [regexp -all -inline {(?:^|\n)\s*module\s+(\w+)\s*\(([^)]*)\)\s*;} $text]
    if {[llength $modules] != 3} {
        Fail "$source declares [expr {[llength $modules] / 3}] modules, exactly 1 is needed"
    }
    lassign $modules - name ports
    if {$name ne "wavrel"} {
        Fail "$source declares the module $name, not wavrel"
    }
    set pins [lmap port [split $ports ,] {string trim $port}]
    foreach pin $pins {
        if {![regexp {^\w+$} $pin]} {
            Fail "$source: unreadable port [list $pin]"
        }
    }
    return $pins
}

# the model instanced on the top cell's pins, with vss on ground
proc wavrel::model_instance {model} {
    set nodes [lmap pin [model_pins] {expr {$pin eq "vss" ? 0 : $pin}}]
    return "Nwavrel [join $nodes] $model"
}

# growth rate of an oscillation about a centre value, from the peak of each half period;
# peaks at or above the ceiling are left out, since a limited oscillation no longer grows
proc wavrel::growth_rate {times values centre t_from t_to {ceiling Inf}} {
    CheckRecord $times $values
    set centre [Scalar centre $centre]
    set t_from [Scalar t_from $t_from]
    set t_to [Scalar t_to $t_to]
    if {$t_from >= $t_to || $t_from < [lindex $times 0] || $t_to > [lindex $times end]} {
        Fail "window $t_from to $t_to s is not inside the record ([lindex $times 0] to [lindex $times end] s)"
    }
    set crossings [crossings $times $values $centre]
    set bounds [list]
    foreach crossing $crossings {
        set time [dict get $crossing x]
        if {$time >= $t_from && $time <= $t_to} {
            lappend bounds $time
        }
    }
    if {[llength $bounds] < 5} {
        Fail "[llength $bounds] crossings of $centre in the window, at least 5 are needed"
    }

    set points {}
    foreach start [lrange $bounds 0 end-1] end [lrange $bounds 1 end] {
        set peak 0.0
        set when $start
        foreach time $times value $values {
            if {$time > $start && $time < $end && abs($value - $centre) > $peak} {
                set peak [expr {abs($value - $centre)}]
                set when $time
            }
        }
        if {$peak <= 0} {
            Fail "no excursion between the crossings at $start and $end s"
        }
        if {$peak < $ceiling} {
            lappend points $when [expr {log($peak)}]
        }
    }
    if {[llength $points] < 8} {
        Fail "[expr {[llength $points] / 2}] peaks below $ceiling in the window, at least 4 are needed"
    }

    # least squares of the log peak against time
    set count [expr {[llength $points] / 2}]
    set st 0.0
    set sl 0.0
    foreach {time level} $points {
        set st [expr {$st + $time}]
        set sl [expr {$sl + $level}]
    }
    set mt [expr {$st / $count}]
    set ml [expr {$sl / $count}]
    set stt 0.0
    set stl 0.0
    foreach {time level} $points {
        set stt [expr {$stt + ($time - $mt) ** 2}]
        set stl [expr {$stl + ($time - $mt) * ($level - $ml)}]
    }
    return [expr {$stl / $stt}]
}
