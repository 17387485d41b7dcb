lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench

namespace eval chain {
    namespace import ::wavrel::bench::*
}

proc chain::main {} {
    set code [dict get [best_code] code]
    set carrier 100e3
    set amplitude 0.1
    set ramp 10e-6
    set start 60e-6
    set settle 30
    set window 10
    set period [expr {1.0 / $carrier}]
    set stop [expr {$start + ($settle + $window) * $period}]
    set step [expr {$period / 100.0}]
    set body [join [list \
        "vsup vdd 0 pwl(0 0 $ramp {vdd})" \
        "emid mid 0 vdd 0 0.333333" \
        [format "vcarrier tone mid sin(0 %g %g %g)" $amplitude $carrier $start] \
        [format "vtone src tone sin(0 %g %g %g)" $amplitude [expr {2 * $carrier}] $start] \
        "rsrc src in 1k" \
        "cadc out 0 5p" \
        [dut] \
        [ramp_pins $code] \
        "eosc_en osc_en 0 vdd 0 0" \
        [control_head] \
        "save v(out) v(src) v(xdut.vcm_core)" \
        [format "tran %.4g %.6g 0 %.4g uic" $step $stop $step] \
        "wrdata chain_out.txt v(out) v(src) v(xdut.vcm_core)" \
        ".endc"] \n]
    run chain $body

    set data [wavrel::read_wrdata [file join [dir] chain_out.txt]]
    set times [wavrel::scale $data]
    set out [wavrel::column $data v(out)]
    set from [expr {$stop - $window * $period}]
    set wanted [wavrel::lockin $times $out $carrier $from $window]
    set unwanted [wavrel::lockin $times $out [expr {2 * $carrier}] $from [expr {2 * $window}]]

    # the carrier against the input as well, since an oscillating section can outweigh the tone
    # at the output while it ignores its input
    set input [wavrel::lockin $times [wavrel::column $data v(src)] $carrier $from $window]
    set vcm [wavrel::column $data v(xdut.vcm_core)]
    figure best_code $code
    figure vcm_at_start_v [lindex $vcm [lsearch -sorted -real -bisect $times $start]]
    figure carrier_mvpp [expr {2e3 * [dict get $wanted amp]}]
    figure tone_mvpp [expr {2e3 * [dict get $unwanted amp]}]
    figure select_db [expr {20.0 * log10([dict get $wanted amp] / [dict get $unwanted amp])}]
    figure carrier_gain_db [expr {20.0 * log10([dict get $wanted amp] / [dict get $input amp])}]
    set phase [expr {[dict get $wanted phase_deg] - [dict get $input phase_deg]}]
    figure carrier_phase_deg [expr {fmod($phase + 540.0, 360.0) - 180.0}]
}

wavrel::bench::main chain::main
