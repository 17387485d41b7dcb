lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench

namespace eval osc {
    namespace import ::wavrel::bench::*
    variable enable 20e-6
    variable step 50e-9
}

# osc_en stepped after the operating point, the run ended once the squarer's edges are regular
# plus 17 periods; with count set it also runs until the logic's first count would end
proc osc::run_one {name code carrier f0 {count 0}} {
    variable enable
    variable step
    set vdd [vdd]
    set clock $::wavrel::bench::clock
    set settle [expr {$enable + [cal_constant FIRST_SETTLE] * $clock}]
    set timeout [expr {$enable + [cal_constant FIRST_TIMEOUT] * $clock}]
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
        [format "vosc_en osc_en 0 pwl(0 0 %g 0 %g %g)" $enable [expr {$enable + 5e-9}] $vdd]] \n]
    # the record may pass the time-out, so that a late count still gives its margin
    set limit [expr {max(2.4e-3, $timeout + 40.0 / $f0)}]
    set data [oscillate $name $body {v(out) v(osc)} $enable [expr {1.0 / $f0}] $limit $step 17 \
        [expr {$count ? $settle : ""}] [expr {$count ? 17 : 0}]]

    set times [wavrel::scale $data]
    set edges [wavrel::edges $times [wavrel::column $data v(osc)] [expr {$vdd / 2.0}] rise $enable]
    set oscillation [wavrel::oscillation $edges 16 0.02]
    set out [wavrel::column $data v(out)]
    set tail [lrange $out [lsearch -sorted -real -bisect $times [lindex $edges end-16]] end]
    set result [dict create freq [dict get $oscillation freq] \
        first [expr {[lindex $edges 0] - $enable}] \
        built [expr {[dict get $oscillation built] - $enable}] \
        early [dict get $oscillation early] \
        swing [expr {[tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail]}]]

    # the logic arms on the first rise after its wait and counts 16 periods from it; its
    # synchroniser passes an edge on within three clocks
    if {$count} {
        set counted {}
        foreach edge $edges {
            if {$edge > $settle} {
                lappend counted $edge
            }
        }
        set start [expr {[lindex $counted 16] + 3 * $clock - $enable}]
        dict set result start $start
        dict set result margin [expr {$timeout - $enable - $start}]
    }
    return $result
}

# the oscillation without a carrier is run at code 128 by osc::first
proc osc::main {} {
    lassign [best_response] code response
    set f0 [dict get $response peak_freq]
    set result [run_one carrier $code 1 $f0]
    figure osc_carrier_khz [expr {[dict get $result freq] / 1e3}]
    figure ratio_carrier [expr {[dict get $result freq] / $f0}]
    figure first_edge_carrier_us [expr {[dict get $result first] * 1e6}]
    figure built_carrier_us [expr {[dict get $result built] * 1e6}]
    figure early_edges_carrier [dict get $result early]
    figure swing_carrier_vpp [dict get $result swing]
}

# the logic's first trial, at code 128 without a carrier
proc osc::first {} {
    lassign [fine fine [list [list 128 2 [centre 128]]]] response
    set f0 [dict get $response peak_freq]
    set result [run_one code128 128 0 $f0 1]
    figure f0_code128_khz [expr {$f0 / 1e3}]
    figure osc_code128_khz [expr {[dict get $result freq] / 1e3}]
    figure ratio [expr {[dict get $result freq] / $f0}]
    figure first_edge_us [expr {[dict get $result first] * 1e6}]
    figure built_us [expr {[dict get $result built] * 1e6}]
    figure early_edges [dict get $result early]
    figure start_us [expr {[dict get $result start] * 1e6}]
    figure start_margin_us [expr {[dict get $result margin] * 1e6}]
}

if {[lindex $argv 0] eq "first"} {
    wavrel::bench::main osc::first
} else {
    wavrel::bench::main osc::main
}
