lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench

namespace eval trim {
    namespace import ::wavrel::bench::*
}

# the search must land with room for the calibration's neighbours and for drift
proc trim::search {} {
    set best [best_code]
    set code [dict get $best code]
    figure best_code $code
    if {$code < 8 || $code > 247} {
        error "wavrel: the best code $code lies outside 8 to 247"
    }
    return $best
}

proc trim::centre_figures {main} {
    set target $::wavrel::bench::target
    set f0 [dict get $main peak_freq]
    figure f0_khz [expr {$f0 / 1e3}]
    figure f0_error_pct [expr {100.0 * ($f0 - $target) / $target}]
    figure q [dict get $main q]
    figure gain_db [dict get $main gain_db]
}

# the chosen code held while the die temperature moves over the operating range
proc trim::held {code} {
    set target $::wavrel::bench::target
    set temps {-40 27 85}
    set errors {}
    foreach response [sweeps held [lmap temp $temps {list $code 2 25e3 400e3 100 $temp}]] temp $temps {
        lassign $response freqs mags
        set error [expr {100.0 * ([dict get [wavrel::peak $freqs $mags] freq] - $target) / $target}]
        figure held_[string map {- m} $temp]_pct $error
        lappend errors $error
    }
    lassign $temps cold room hot
    lassign $errors at_cold at_room at_hot
    figure drift_low_pct_per_k [expr {($at_room - $at_cold) / ($room - $cold)}]
    figure drift_high_pct_per_k [expr {($at_hot - $at_room) / ($hot - $room)}]
    figure hold_k [wavrel::hold_span $temps $errors [setting TEMP] 1.5]
}

proc trim::sample {} {
    set best [search]
    lassign [fine fine [list [list [dict get $best code] 2 [dict get $best freq]]]] main
    centre_figures $main
}

proc trim::main {} {
    set target $::wavrel::bench::target
    set nominal $::wavrel::bench::nominal_code
    set best [search]
    set code [dict get $best code]

    # centres at the ends, mid code and the nominal code
    set others [list 0 128 255 $nominal]
    set centres {}
    foreach response [sweeps wide [lmap other $others {list $other 2 25e3 400e3 100}]] other $others {
        lassign $response freqs mags
        dict set centres $other [dict get [wavrel::peak $freqs $mags] freq]
    }

    # q and gain on fine sweeps
    set entries [list [list $code 2 [dict get $best freq]]]
    foreach other {0 128 255} {
        lappend entries [list $other 2 [dict get $centres $other]]
    }
    foreach q {0 1 3} {
        lappend entries [list $code $q [dict get $best freq]]
    }
    lassign [fine fine $entries] main at_0 at_128 at_255 q0 q1 q3

    centre_figures $main
    foreach other $others {
        figure f0_code${other}_khz [expr {[dict get $centres $other] / 1e3}]
    }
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

    held $code
}

if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    wavrel::bench::main trim::sample
} else {
    wavrel::bench::main trim::main
}
