lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench

namespace eval trim {
    namespace import ::wavrel::bench::*
}

# a mismatch sample needs only the rows at the best code, so the shared search stands in for the full sweep
proc trim::sample {} {
    set best [best_code]
    set code [dict get $best code]
    lassign [fine fine [list [list $code 2 [dict get $best freq]]]] main
    set f0 [dict get $main peak_freq]
    set target $::wavrel::bench::target
    figure best_code $code
    figure f0_khz [expr {$f0 / 1e3}]
    figure f0_error_pct [expr {100.0 * ($f0 - $target) / $target}]
    figure q [dict get $main q]
    figure gain_db [dict get $main gain_db]
}

proc trim::main {} {
    set target $::wavrel::bench::target
    set nominal $::wavrel::bench::nominal_code

    # every code, one run
    set entries {}
    for {set code 0} {$code < 256} {incr code} {
        lappend entries [list $code 2 25e3 400e3 100]
    }
    set centres {}
    set codes {}
    foreach response [sweeps sweep $entries] entry $entries {
        lassign $response freqs mags
        set code [lindex $entry 0]
        dict set centres $code [dict get [wavrel::peak $freqs $mags] freq]
        lappend codes $code
    }
    set step [wavrel::largest_step $codes [dict values $centres]]

    # best code by the shared search, on this sweep
    set best [wavrel::best_code [list dict get $centres] $target 0 255]
    set code [dict get $best code]

    # q and gain on fine sweeps
    set entries [list [list $code 2 [dict get $centres $code]]]
    foreach other {0 128 255} {
        lappend entries [list $other 2 [dict get $centres $other]]
    }
    foreach q {0 1 3} {
        lappend entries [list $code $q [dict get $centres $code]]
    }
    lassign [fine fine $entries] main at_0 at_128 at_255 q0 q1 q3

    set f0 [dict get $main peak_freq]
    figure best_code $code
    figure f0_khz [expr {$f0 / 1e3}]
    figure f0_error_pct [expr {100.0 * ($f0 - $target) / $target}]
    figure q [dict get $main q]
    figure gain_db [dict get $main gain_db]
    figure step_pct [dict get $step step_pct]
    figure step_code [dict get $step code]
    figure f0_code0_khz [expr {[dict get $centres 0] / 1e3}]
    figure f0_code255_khz [expr {[dict get $centres 255] / 1e3}]
    figure q_code0 [dict get $at_0 q]
    figure q_code128 [dict get $at_128 q]
    figure q_code255 [dict get $at_255 q]
    figure f0_untrimmed_pct [expr {100.0 * ([dict get $centres $nominal] - $target) / $target}]

    # q trim: the q code nearest 10
    set qs [list [dict get $q0 q] [dict get $q1 q] [dict get $main q] [dict get $q3 q]]
    set errors {}
    foreach value $qs {
        lappend errors [expr {abs($value - 10.0)}]
    }
    set chosen [wavrel::worst $errors min]
    figure q_code $chosen
    figure q_trimmed [lindex $qs $chosen]
}

if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    wavrel::bench::main trim::sample
} else {
    wavrel::bench::main trim::main
}
