lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_cosim

namespace eval logic {
    namespace import ::wavrel::bench::figure ::wavrel::bench::dir
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pi [expr {acos(-1.0)}]
    variable keys {params input reset stop expect}
    variable checks {fail within_us f0_pct near code trials runs done_rises}
}

proc logic::reset_test {} {
    variable root
    set image [file join [dir] logic_reset.vvp]
    if {[catch {exec iverilog -g2012 -s logic_reset_tb -o $image \
            [file join $root rtl wavrel_cal.sv] [file join $root benches logic_reset_tb.sv] 2>@1} message]} {
        error "wavrel: iverilog failed on the reset testbench: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "wavrel: vvp failed on the reset testbench: $output"
    }
    set file [open [file join [dir] logic_reset.log] w]
    puts $file $output
    close $file

    set values {}
    foreach name {edges_checked calibrations_finished timeouts reset_value_errors state_errors held_start_runs missed_starts unknown_outputs} {
        set found [regexp -all -inline -line "^$name = (\[0-9\]+)\$" $output]
        if {[llength $found] != 2} {
            error "wavrel: the reset testbench printed [expr {[llength $found] / 2}] lines of $name, not one"
        }
        dict set values $name [lindex $found 1]
    }

    # a testbench that never reached the logic proves nothing
    if {[dict get $values edges_checked] < 1000 || [dict get $values calibrations_finished] < 1
            || [dict get $values timeouts] < 1} {
        error "wavrel: the reset testbench did not exercise the logic: $values"
    }
    return $values
}

proc logic::read_case {path} {
    variable keys
    variable checks
    set file [open $path]
    set text [regsub -all -line {^\s*#.*$} [read $file] {}]
    close $file
    if {[catch {dict size $text}]} {
        error "wavrel: [file tail $path] is not a list of keys and values"
    }
    foreach key [dict keys $text] {
        if {$key ni $keys} {
            error "wavrel: [file tail $path] has an unknown key [list $key]"
        }
    }
    foreach key {params input stop expect} {
        if {![dict exists $text $key]} {
            error "wavrel: [file tail $path] has no $key"
        }
    }
    foreach key [dict keys [dict get $text expect]] {
        if {$key ni $checks} {
            error "wavrel: [file tail $path] expects an unknown figure [list $key]"
        }
    }
    if {![dict exists $text reset]} {
        dict set text reset ""
    }
    return $text
}

proc logic::f0 {params code} {
    variable pi
    foreach name {r_eff c_fixed c_unit} {
        if {![dict exists $params $name]} {
            error "wavrel: a case that checks the centre frequency must give $name"
        }
    }
    expr {1.0 / (2.0 * $pi * [dict get $params r_eff] * ([dict get $params c_fixed] + $code * [dict get $params c_unit]))}
}

proc logic::best {params} {
    set best 0
    for {set code 1} {$code < 256} {incr code} {
        if {abs([f0 $params $code] - 100e3) < abs([f0 $params $best] - 100e3)} {
            set best $code
        }
    }
    return $best
}

proc logic::judge {case result} {
    set expect [dict get $case expect]
    set params [dict get $case params]
    set code [dict get $result code]
    set misses {}

    if {[dict get $result done] != 1 || [dict get $result osc_en] != 0 || [dict get $result busy] != 0} {
        lappend misses "ends with done [dict get $result done], osc_en [dict get $result osc_en], busy [dict get $result busy]"
    }
    dict for {key value} $expect {
        switch -- $key {
            fail {
                if {[dict get $result fail] != $value} {
                    lappend misses "fail is [dict get $result fail], not $value"
                }
            }
            within_us {
                set elapsed [dict get $result elapsed_us]
                if {$elapsed eq "" || $elapsed > $value} {
                    lappend misses "done [expr {$elapsed eq "" ? "never rose" : "rose [format %.1f $elapsed] us after start"}], limit $value us"
                }
            }
            f0_pct {
                set error [expr {100.0 * ([f0 $params $code] / 100e3 - 1.0)}]
                if {abs($error) > $value} {
                    lappend misses "code $code is [format %+.2f $error]% off 100 kHz"
                }
            }
            near {
                set best [best $params]
                if {abs($code - $best) > $value} {
                    lappend misses "code $code is [expr {abs($code - $best)}] codes from the best code $best"
                }
            }
            code {
                if {$code ni $value} {
                    lappend misses "code $code is not one of $value"
                }
            }
            trials - runs - done_rises {
                set count [expr {$key eq "trials" ? [llength [dict get $result trials]] : [dict get $result $key]}]
                if {$count != $value} {
                    lappend misses "$key $count, not $value"
                }
            }
        }
    }

    # a search that was not cut off completes every trial
    if {[dict exists $expect fail] && ![dict get $expect fail]} {
        foreach trial [dict get $result trials] {
            if {[lindex $trial 1] eq ""} {
                lappend misses "trial at code [lindex $trial 0] counted no 16 periods"
            }
        }
    }
    return $misses
}

proc logic::main {} {
    variable root
    set reset [reset_test]
    figure reset_edges_checked [dict get $reset edges_checked]
    set failures 0
    foreach name {reset_value_errors state_errors held_start_runs missed_starts} {
        figure $name [dict get $reset $name]
        incr failures [dict get $reset $name]
    }
    figure unknown_outputs [dict get $reset unknown_outputs]

    set paths [lsort [glob -nocomplain -directory [file join $root tests cases logic] *.case]]
    if {![llength $paths]} {
        error "wavrel: no cases in tests/cases/logic"
    }
    foreach path $paths {
        set name [file rootname [file tail $path]]
        set case [read_case $path]
        set result [wavrel::cosim::calibrate $name [dict get $case params] \
            -input [dict get $case input] -reset [dict get $case reset] -stop [dict get $case stop]]
        figure ${name}_code [dict get $result code]
        if {[dict get $result elapsed_us] ne ""} {
            figure ${name}_done_us [dict get $result elapsed_us]
        }
        figure ${name}_fail [dict get $result fail]
        puts "# $name trials: [join [lmap trial [dict get $result trials] {join $trial :}]]"
        set misses [judge $case $result]
        foreach miss $misses {
            puts "# $name missed: $miss"
        }
        if {[llength $misses]} {
            incr failures
        }
    }
    figure failures $failures
}

wavrel::bench::main logic::main
