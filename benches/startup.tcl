lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench

namespace eval startup {
    namespace import ::wavrel::bench::*
}

# bias and signal ground after a supply ramp, from all nodes at zero; the filter's output is printed beside them
proc startup::main {} {
    set ramp [expr {[setting RAMP_US] * 1e-6}]
    set stop [expr {$ramp + 200e-6}]
    set step [expr {min($ramp / 50.0, 100e-9)}]
    set code $::wavrel::bench::nominal_code
    set body [join [list \
        "vsup vdd 0 pwl(0 0 $ramp {vdd})" \
        "esrc src 0 vdd 0 0.333333" \
        "rsrc src in 1k" \
        "cadc out 0 5p" \
        [dut] \
        [ramp_pins $code] \
        "eosc_en osc_en 0 vdd 0 0" \
        [control_head] \
        "save v(out) v(xdut.vcm_core) v(xdut.ibias_ota) v(xdut.ibias_vcm) v(xdut.ibias_sq)" \
        [format "tran %.4g %.6g 0 200n uic" $step $stop] \
        "wrdata startup_out.txt v(xdut.vcm_core) v(xdut.ibias_ota) v(xdut.ibias_vcm) v(xdut.ibias_sq) v(out)" \
        ".endc"] \n]
    run startup $body

    set data [wavrel::read_wrdata [file join [dir] startup_out.txt]]
    set times [wavrel::scale $data]
    set vcm [wavrel::column $data v(xdut.vcm_core)]
    set limits [list v(xdut.vcm_core) [expr {0.01 * [lindex $vcm end]}] 1 \
        v(xdut.ibias_ota) 0.005 1 v(xdut.ibias_vcm) 0.005 1 v(xdut.ibias_sq) 0.005 1 v(out) 0.01 0]
    set times_us {}
    foreach {node tolerance judged} $limits {
        set values [wavrel::column $data $node]
        set settle [wavrel::settle_time $times $values [lindex $values end] $tolerance $ramp]
        set name [regsub -all {\W+} [regsub {^v\(xdut\.|^v\(} $node {}] {}]
        figure ${name}_settle_us [expr {$settle * 1e6}]
        figure ${name}_final_v [lindex $values end]
        if {$judged} {
            lappend times_us [expr {$settle * 1e6}]
        }
    }
    figure settle_us [lindex $times_us [wavrel::worst $times_us max]]
}

wavrel::bench::main startup::main
