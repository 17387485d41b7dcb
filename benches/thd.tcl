lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench

namespace eval thd {
    namespace import ::wavrel::bench::*
}

proc thd::main {} {
    set best [best_code]
    set code [dict get $best code]
    lassign [fine fine [list [list $code 2 [dict get $best freq]]]] response
    set f0 [dict get $response peak_freq]

    # 400 mVpp at the output
    set amplitude [expr {0.2 / [dict get $response peak_mag]}]
    set period [expr {1.0 / $f0}]
    set settle 30
    set window 10
    set stop [expr {($settle + $window) * $period}]
    set step [expr {$period / 200.0}]
    set source [format "dc {vdd/3} sin({vdd/3} %.6g %.8g)" $amplitude $f0]
    set body [join [list \
        [frame $source] \
        [pins $code] \
        [control_head] \
        "save v(out)" \
        [format "tran %.4g %.6g 0 %.4g" $step $stop $step] \
        "wrdata tran_out.txt v(out)" \
        ".endc"] \n]
    run tran $body

    set data [wavrel::read_wrdata [file join [dir] tran_out.txt]]
    set result [wavrel::thd [wavrel::scale $data] [wavrel::column $data v(out)] $f0 9 $window]
    figure best_code $code
    figure f0_khz [expr {$f0 / 1e3}]
    figure out_vpp [expr {2.0 * [dict get $result fundamental]}]
    figure thd_dbc [dict get $result thd_dbc]
    set order 2
    foreach value [dict get $result harmonics] {
        figure h${order}_dbc [expr {20.0 * log10(max($value, 1e-12) / [dict get $result fundamental])}]
        incr order
        if {$order > 5} {
            break
        }
    }
}

wavrel::bench::main thd::main
