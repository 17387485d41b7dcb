lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench

namespace eval osc {
    namespace import ::wavrel::bench::*
}

# calibration oscillation: osc_en stepped after the operating point, frequency taken from the squarer's edges
proc osc::run_one {name code carrier} {
    set vdd [vdd]
    set enable 20e-6
    set stop 1.2e-3
    set source [expr {$carrier ? "dc {vdd/3} sin({vdd/3} 0.2 100k)" : "dc {vdd/3}"}]
    set lines {}
    foreach bit {7 6 5 4 3 2 1 0} level [bits $code] {
        lappend lines "vtrim$bit trim$bit 0 dc [expr {$vdd * $level}]"
    }
    set body [join [list \
        [frame $source] \
        {*}$lines \
        "vq1 q1 0 dc $vdd" \
        "vq0 q0 0 dc 0" \
        [format "vosc_en osc_en 0 pwl(0 0 %g 0 %g %g)" $enable [expr {$enable + 5e-9}] $vdd] \
        [control_head] \
        "save v(out) v(osc)" \
        [format "tran 20n %g 0 50n" $stop] \
        "wrdata ${name}.txt v(out) v(osc)" \
        ".endc"] \n]
    run $name $body

    set data [wavrel::read_wrdata [file join [dir] $name.txt]]
    set times [wavrel::scale $data]
    set edges [wavrel::edges $times [wavrel::column $data v(osc)] [expr {$vdd / 2.0}] rise $enable]
    if {[llength $edges] < 20} {
        error "wavrel: $name gave [llength $edges] rising edges on osc"
    }
    set oscillation [wavrel::oscillation $edges 16 0.02]
    set freq [dict get $oscillation freq]

    set out [wavrel::column $data v(out)]
    set tail [lrange $out [lsearch -sorted -real -bisect $times [lindex $edges end-16]] end]
    set swing [expr {[tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail]}]
    return [list freq $freq first [expr {[lindex $edges 0] - $enable}] built [expr {[dict get $oscillation built] - $enable}] \
        early [dict get $oscillation early] swing $swing]
}

proc osc::main {} {
    lassign [best_response] code response
    set f0 [dict get $response peak_freq]
    foreach {name carrier} {quiet 0 carrier 1} {
        set result [run_one $name $code $carrier]
        figure osc_${name}_khz [expr {[dict get $result freq] / 1e3}]
        figure ratio_${name} [expr {[dict get $result freq] / $f0}]
        figure first_edge_${name}_us [expr {[dict get $result first] * 1e6}]
        figure built_${name}_us [expr {[dict get $result built] * 1e6}]
        figure early_edges_${name} [dict get $result early]
        figure swing_${name}_vpp [dict get $result swing]
    }
    set result [run_one code128 128 0]
    figure osc_code128_khz [expr {[dict get $result freq] / 1e3}]
    figure first_edge_code128_us [expr {[dict get $result first] * 1e6}]
    figure built_code128_us [expr {[dict get $result built] * 1e6}]
    figure early_edges_code128 [dict get $result early]
}

wavrel::bench::main osc::main
