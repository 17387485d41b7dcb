lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench

namespace eval startup {
    namespace import ::wavrel::bench::*
    variable nodes {vcm_core ibias_ota ibias_vcm ibias_sq ibias_k}
}

proc startup::record {name supply options analysis} {
    variable nodes
    set vectors [lmap node $nodes {string cat "v(xdut.$node)"}]
    set body [join [list \
        "vsup vdd 0 $supply" \
        "esrc src 0 vdd 0 0.333333" \
        "rsrc src in 1k" \
        "cadc out 0 5p" \
        [dut] \
        [ramp_pins $::wavrel::bench::nominal_code] \
        "eosc_en osc_en 0 vdd 0 0" \
        {*}$options \
        [control_head] \
        "save v(out) [join $vectors]" \
        $analysis \
        "wrdata $name.txt [join $vectors] v(out)" \
        ".endc"] \n]
    run $name $body
    return [wavrel::read_wrdata [file join [dir] $name.txt]]
}

# settling against the operating point: a dead bias or a node stuck at a wrong level never settles
proc startup::judge {case data reference t_from} {
    variable nodes
    set vdd [vdd]
    set times [wavrel::scale $data]
    set settled {}
    foreach node $nodes {
        set values [wavrel::column $data v(xdut.$node)]
        if {$node eq "vcm_core"} {
            set final [expr {$vdd / 3.0}]
            set tolerance [expr {0.01 * $final}]
        } else {
            set final [dict get $reference $node]
            set tolerance 0.005
        }
        figure ${case}_${node}_error_mv [expr {1e3 * ([lindex $values end] - $final)}]
        set settle [wavrel::settle_time $times $values $final $tolerance $t_from]
        figure ${case}_${node}_settle_us [expr {$settle * 1e6}]
        lappend settled [expr {$settle * 1e6}]
    }
    figure ${case}_out_final_v [lindex [wavrel::column $data v(out)] end]
    return [lindex $settled [wavrel::worst $settled max]]
}

proc startup::main {} {
    variable nodes
    set vdd [vdd]
    set ramp [expr {[setting RAMP_US] * 1e-6}]

    # operating point, as the first point of a transient from it
    set data [record op "dc {vdd}" {} "tran 100n 1u"]
    set reference {}
    foreach node $nodes {
        dict set reference $node [lindex [wavrel::column $data v(xdut.$node)] 0]
        figure op_${node}_v [dict get $reference $node]
    }

    # supply ramp from every node at zero
    set step [expr {min($ramp / 50.0, 100e-9)}]
    set data [record ramp "pwl(0 0 $ramp {vdd})" {} \
        [format "tran %.4g %.6g 0 200n uic" $step [expr {$ramp + 200e-6}]]]
    set worst [judge ramp $data $reference $ramp]

    # bias core held in its zero-current state with the supply already up, then released; it is
    # judged on reaching the operating point, and its time is printed beside the ramp's
    set held [format ".ic v(xdut.xbias.pg)=%g v(xdut.xbias.pdeg)=%g v(xdut.xbias.ng)=0" $vdd $vdd]
    set data [record zero "dc {vdd}" [list $held] "tran 100n 300u 0 200n"]
    figure zero_settle_us [judge zero $data $reference 0.0]

    figure settle_us $worst
}

wavrel::bench::main startup::main
