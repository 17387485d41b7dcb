package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require wavrel_cosim
set cases [file join $here cases logic]

proc record {name} {
    wavrel::cosim::read_vcd [file join $::cases $name]
}

proc summary {name {clock 8e6}} {
    wavrel::cosim::summary [record $name] $clock
}

# each expected element is {value tolerance}
proc withinTolerance {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair target tolerance
        if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within withinTolerance

# reading the record

test vcd-1.1 {changes in seconds, initial values at time zero} -body {
    set signals [dict get [record timeout.vcd] signals]
    concat [dict get $signals done_d] [dict get $signals trim7_d]
} -match within -result {{0 0} {0 0} {8.292e-6 1e-12} {1 0} {0 0} {1 0}}

test vcd-1.2 {end of the record is its last time stamp} -body {
    dict get [record two_trials.vcd] end
} -match within -result {{40.205e-6 1e-12}}

test vcd-2.1 {missing file} -body {
    record absent.vcd
} -returnCodes error -match glob -result {*no such file*}

test vcd-2.2 {garbled change} -body {
    record garbled.vcd
} -returnCodes error -match glob -result {*unreadable change*2/*}

test vcd-2.3 {header without its end} -body {
    record truncated.vcd
} -returnCodes error -match glob -result {*no $enddefinitions*}

test vcd-2.4 {time going back} -body {
    record backwards.vcd
} -returnCodes error -match glob -result {*time goes back from 200 to 30*}

# the summary of a calibration

test summary-1.1 {two trials with known counts, the final code and done's rising edge} -body {
    set result [summary two_trials.vcd]
    list [dict get $result code] [dict get $result done] [dict get $result fail] \
        [dict get $result osc_en] [dict get $result busy] [dict get $result trials] \
        [dict get $result runs] [dict get $result done_rises]
} -result {65 1 0 0 0 {{128 128} {64 160}} 1 1}

test summary-1.2 {start and done times} -body {
    set result [summary two_trials.vcd]
    list [dict get $result start_us] [dict get $result done_us] [dict get $result elapsed_us]
} -match within -result {{0.1 1e-9} {40.2 1e-9} {40.1 1e-9}}

test summary-1.3 {counts follow the clock} -body {
    lmap trial [dict get [summary two_trials.vcd 16e6] trials] {lindex $trial 1}
} -result {256 320}

test summary-1.4 {only the run after the last start, which a reset cut before} -body {
    set result [summary restart.vcd]
    list [dict get $result trials] [dict get $result runs] [dict get $result done_rises] \
        [dict get $result start_us] [dict get $result elapsed_us]
} -match glob -result {{{128 128} {64 160}} 2 1 5.0* 40.1*}

test summary-1.5 {a trial with no edges has no count} -body {
    set result [summary timeout.vcd]
    list [dict get $result code] [dict get $result fail] [dict get $result trials]
} -result {128 1 {{128 {}}}}

test summary-2.1 {unknown trim bit at the end} -body {
    summary unknown_trim.vcd
} -returnCodes error -match glob -result {*trim code is unknown*}

test summary-2.2 {a record without done} -body {
    summary no_done.vcd
} -returnCodes error -match glob -result {*no signal done_d*}

test summary-2.3 {a clock that is not a frequency} -body {
    summary two_trials.vcd 0
} -returnCodes error -match glob -result {*not a frequency*}

# options of a run, refused before anything is built

test calibrate-1.1 {unknown option} -body {
    wavrel::cosim::calibrate case {} -corner tt
} -returnCodes error -match glob -result {*unknown option*}

test calibrate-1.2 {model parameters for the transistors} -body {
    wavrel::cosim::calibrate case {r_eff 54.3e3} -circuit transistors
} -returnCodes error -match glob -result {*model parameters given for the transistor circuit*}

test calibrate-1.3 {a reset time that is not a time} -body {
    wavrel::cosim::calibrate case {} -reset soon
} -returnCodes error -match glob -result {*reset time*not a positive number*}

cleanupTests
