lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench

namespace eval noise {
    namespace import ::wavrel::bench::*
}

# group a noise source by the block or resistor string it sits in
proc noise::group {name} {
    set parts [split [regsub {^n\.} $name {}] .]
    set parts [lrange $parts [lsearch -exact $parts xdut]+1 end]
    lassign $parts first second third
    if {$first eq "xsection" && $second eq "xres"} {
        return [regsub {_?\d+$} [string range $third 1 end] {}]
    }
    if {$first eq "xsection"} {
        return [string range $second 1 end]
    }
    return [string range $first 1 end]
}

proc noise::main {} {
    set code [dict get [best_code] code]
    set body [join [list \
        [frame "dc {vdd/3} ac 1"] \
        [pins $code] \
        [control_head] \
        "noise v(out) vsrc dec 50 1k 1meg 1" \
        "setplot noise1" \
        "wrdata spectrum.txt onoise_spectrum" \
        "setplot noise2" \
        "print all > parts.txt" \
        ".endc"] \n]
    run noise $body

    set data [wavrel::read_wrdata [file join [dir] spectrum.txt]]
    set total [wavrel::rms_noise [wavrel::scale $data] [wavrel::column $data onoise_spectrum] 1e3 1e6]
    figure best_code $code
    figure noise_uvrms [expr {$total * 1e6}]

    # main contributors: ngspice integrates each noise generator, and a device's own line repeats its parts
    set file [open [file join [dir] parts.txt]]
    set text [read $file]
    close $file
    set parts [regexp -all -inline -line {^onoise_total_(.+?)\s+=\s+(\S+)\s*$} $text]
    set names {}
    foreach {- name value} $parts {
        lappend names $name
    }
    set power {}
    foreach {- name value} $parts {
        if {[lsearch -glob $names "$name\[_ \]*"] >= 0} {
            continue
        }
        if {![string is double -strict $value]} {
            error "wavrel: noise part $name reads '$value'"
        }
        set key [group $name]
        set sum [expr {[dict exists $power $key] ? [dict get $power $key] : 0.0}]
        dict set power $key [expr {$sum + $value * $value}]
    }
    if {[dict size $power] == 0} {
        error "wavrel: ngspice gave no noise contributions"
    }
    set ranked [lsort -stride 2 -index 1 -real -decreasing $power]
    foreach {name value} [lrange $ranked 0 11] {
        figure noise_[regsub -all {\W} $name _]_uv [expr {sqrt($value) * 1e6}]
    }
}

wavrel::bench::main noise::main
