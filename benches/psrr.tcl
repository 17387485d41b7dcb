lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench

namespace eval psrr {
    namespace import ::wavrel::bench::*
}

# ripple at out for 1 V of ripple on vdd, at the best code, for two hookups of the source: returning
# to the vcm pin, where out should follow vdd/3, and returning to ground at a fixed vdd/3
proc psrr::main {} {
    set code [dict get [best_code] code]
    set pins [split [pins $code] \n]
    set body [join [list \
        "vsup vdd 0 dc {vdd} ac 1" \
        {*}$pins \
        "rsrc_pin pin_src in_pin 1k" \
        "vsrc_pin pin_src vcm_pin dc 0" \
        "cadc_pin out_pin 0 5p" \
        "xpin vdd 0 in_pin out_pin vcm_pin trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 q1 q0 osc_en osc_pin wavrel" \
        "rsrc_gnd gnd_src in_gnd 1k" \
        "vsrc_gnd gnd_src 0 dc {vdd/3}" \
        "cadc_gnd out_gnd 0 5p" \
        "xgnd vdd 0 in_gnd out_gnd vcm_gnd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 q1 q0 osc_en osc_gnd wavrel" \
        [control_head] \
        "save v(out_pin) v(out_gnd) v(vdd)" \
        "ac dec 10 1k 10meg" \
        "let pin = v(out_pin) - v(vdd)/3" \
        "let ground = v(out_gnd)" \
        "wrdata psrr.txt pin ground" \
        ".endc"] \n]
    run psrr $body

    set data [wavrel::read_wrdata [file join [dir] psrr.txt]]
    set freqs [wavrel::scale $data]
    figure best_code $code
    foreach {label freq} {10k 10e3 100k 100e3 1meg 1e6} {
        set index [lsearch -sorted -real -bisect $freqs [expr {$freq * 1.0001}]]
        if {$index < 0 || abs([lindex $freqs $index] / $freq - 1.0) > 1e-6} {
            error "wavrel: the supply sweep has no point at $freq Hz"
        }
        foreach hookup {pin ground} {
            set ripple [lindex [wavrel::column $data $hookup mag] $index]
            figure psrr_${hookup}_${label}_db [expr {-20.0 * log10($ripple)}]
        }
    }
}

wavrel::bench::main psrr::main
