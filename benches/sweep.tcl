lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench

namespace eval sweep {
    namespace import ::wavrel::bench::*
}

proc sweep::main {} {
    set target $::wavrel::bench::target

    # every code, one run
    set entries {}
    for {set code 0} {$code < 256} {incr code} {
        lappend entries [list $code 2 25e3 400e3 100]
    }
    set codes {}
    set centres {}
    foreach response [sweeps sweep $entries] entry $entries {
        lassign $response freqs mags
        lappend codes [lindex $entry 0]
        lappend centres [dict get [wavrel::peak $freqs $mags] freq]
    }

    set step [wavrel::largest_step $codes $centres]
    set best [wavrel::best_code [list lindex $centres] $target 0 255]
    figure best_code [dict get $best code]
    figure f0_error_pct [dict get $best error_pct]
    figure step_pct [dict get $step step_pct]
    figure step_code [dict get $step code]
    figure f0_code0_khz [expr {[lindex $centres 0] / 1e3}]
    figure f0_code255_khz [expr {[lindex $centres 255] / 1e3}]

    # the search assumes that every code lowers the centre frequency
    set rises {}
    for {set code 1} {$code < 256} {incr code} {
        if {[lindex $centres $code] >= [lindex $centres $code-1]} {
            lappend rises $code
        }
    }
    figure rising_codes [llength $rises]
    if {[llength $rises]} {
        error "wavrel: the centre frequency does not fall at codes [join $rises {, }]"
    }
}

wavrel::bench::main sweep::main
