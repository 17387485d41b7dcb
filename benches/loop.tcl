lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench

namespace eval loop {
    namespace import ::wavrel::bench::*
}

# ota loop broken at its output inside the section, by voltage and current injection
proc loop::gain {code} {
    set root $::wavrel::bench::root
    set section [derive [slurp $root/spice/wavrel_section.spice] wavrel_section wavrel_section_probe xota out ota_out]
    set top [derive [slurp $root/spice/wavrel.spice] wavrel wavrel_probe xsection "" ota_out wavrel_section wavrel_section_probe]
    set body [join [list \
        $section \
        $top \
        ".param vac=1 iac=0" \
        "vsup vdd 0 dc {vdd}" \
        "vsrc src 0 dc {vdd/3}" \
        "rsrc src in 1k" \
        "cadc out 0 5p" \
        "xdut vdd 0 in out vcm trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 q1 q0 osc_en osc ota_out wavrel_probe" \
        "vprobe out ota_out dc 0 ac {vac}" \
        "iprobe 0 ota_out dc 0 ac {iac}" \
        [pins $code] \
        [control_head] \
        "ac dec 40 1k 300meg" \
        "let tv = -v(ota_out)/v(out)" \
        "wrdata voltage_$code.txt tv" \
        "alterparam vac=0" \
        "alterparam iac=1" \
        "reset" \
        "ac dec 40 1k 300meg" \
        "let load = -i(vprobe)" \
        "let ti = (1 - load)/load" \
        "wrdata current_$code.txt ti" \
        ".endc"] \n]
    run loop_$code $body

    lassign [injected voltage_$code.txt current_$code.txt] freqs re im
    return [wavrel::loop_margin $freqs $re $im 30e3 300e3]
}

proc loop::main {} {
    set margins {}
    foreach code {0 255} {
        set result [gain $code]
        crossing_figures $result _code$code
        figure pm_code${code}_deg [dict get $result pm_deg]
        figure min_gain_code${code} [dict get $result min_gain]
        figure min_gain_code${code}_khz [expr {[dict get $result min_gain_freq] / 1e3}]
        lappend margins [dict get $result pm_deg]
    }
    figure pm_deg [lindex $margins [wavrel::worst $margins min]]
}

wavrel::bench::main loop::main
