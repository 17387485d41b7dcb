lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench

namespace eval vcm_loop {
    namespace import ::wavrel::bench::*
}

# buffer loop broken at the gate that senses vcm, with the whole circuit as its load
proc vcm_loop::main {} {
    set root $::wavrel::bench::root
    set code $::wavrel::bench::nominal_code
    set buffer [derive [slurp [setting NETLIST]] wavrel_vcm wavrel_vcm_probe xinminus vcm vcm_sense]
    set top [derive [slurp $root/spice/wavrel.spice] wavrel wavrel_vprobe xvcm "" vcm_sense wavrel_vcm wavrel_vcm_probe]
    set probe "vprobe vcm_sense vcm_core dc 0 ac {vac}\niprobe 0 vcm_core dc 0 ac {iac}\n.ends wavrel_vprobe"
    set top [string map [list ".ends wavrel_vprobe" $probe] $top]
    set body [join [list \
        $buffer \
        $top \
        ".param vac=1 iac=0" \
        "vsup vdd 0 dc {vdd}" \
        "vsrc src 0 dc {vdd/3}" \
        "rsrc src in 1k" \
        "cadc out 0 5p" \
        "cpin vcm 0 20p" \
        "xdut vdd 0 in out vcm trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 q1 q0 osc_en osc vcm_sense wavrel_vprobe" \
        [pins $code] \
        [control_head] \
        "ac dec 40 1k 300meg" \
        "let tv = -v(xdut.vcm_core)/v(vcm_sense)" \
        "wrdata voltage.txt tv" \
        "alterparam vac=0" \
        "alterparam iac=1" \
        "reset" \
        "ac dec 40 1k 300meg" \
        "let load = -i(v.xdut.vprobe)" \
        "let ti = (1 - load)/load" \
        "wrdata current.txt ti" \
        "ac lin 3 99k 101k" \
        "let zout = v(xdut.vcm_core)" \
        "wrdata zout.txt zout" \
        ".endc"] \n]
    run vcm_loop $body

    lassign [injected voltage.txt current.txt] freqs re im
    set result [wavrel::loop_margin $freqs $re $im]
    crossing_figures $result
    figure pm_deg [dict get $result pm_deg]

    # closed-loop impedance seen by the section's returns
    set impedance [wavrel::read_wrdata [file join [dir] zout.txt]]
    if {abs([lindex [wavrel::scale $impedance] 1] - 100e3) > 1e-3} {
        error "wavrel: the impedance sweep missed 100 kHz"
    }
    set zout [lindex [wavrel::column $impedance zout mag] 1]
    figure zout_100k_ohm $zout
}

wavrel::bench::main vcm_loop::main
