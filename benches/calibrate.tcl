lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench
package require wavrel_cosim

namespace eval calibrate {
    namespace import ::wavrel::bench::*
}

# the logic around the transistors from power-up, with the carrier and its 200 kHz tone at the input
proc calibrate::main {} {
    set result [wavrel::cosim::calibrate cal {} -circuit transistors -input carrier -stop 4e-3]
    figure cal_done [dict get $result done]
    figure cal_fail [dict get $result fail]
    figure cal_code [dict get $result code]
    set index 0
    foreach trial [dict get $result trials] {
        lassign $trial code count
        figure trial[incr index]_code $code
        if {$count ne ""} {
            figure trial${index}_count $count
        }
    }
    if {![dict get $result done]} {
        error "wavrel: the calibration logic did not finish within 4 ms"
    }
    if {[dict get $result fail]} {
        error "wavrel: the calibration logic ended with fail at code [dict get $result code]"
    }
    figure cal_time_us [dict get $result elapsed_us]

    # the chosen code against the best one, in ac on the same transistors
    set code [dict get $result code]
    lassign [fine chosen [list [list $code 2 [centre $code]]]] chosen
    set f0 [dict get $chosen peak_freq]
    figure cal_f0_khz [expr {$f0 / 1e3}]
    figure cal_f0_error_pct [expr {100.0 * ($f0 / 100e3 - 1.0)}]
    figure best_code [dict get [best_code] code]
}

wavrel::bench::main calibrate::main
