lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench

namespace eval headroom {
    namespace import ::wavrel::bench::*
}

# mos instances of one subcircuit as {name drain source kind}; shorted dummies are left out
proc headroom::devices {text cell} {
    set start [string first ".subckt $cell " $text]
    if {$start < 0} {
        error "wavrel: no .subckt $cell in the netlist"
    }
    set end [string first ".ends" $text $start]
    if {$end < 0} {
        error "wavrel: .subckt $cell has no .ends"
    }
    set found {}
    foreach line [split [string range $text $start $end] \n] {
        set words [regexp -all -inline {\S+} [regsub {\s\$\s.*$} $line {}]]
        set model [lsearch -inline -regexp $words {^sg13_lv_[np]mos$}]
        if {$model eq "" || [string index [lindex $words 0] 0] ni {x X}} {
            continue
        }
        lassign $words name drain gate source
        if {$drain ne $source} {
            lappend found [list [string tolower $name] $drain $source [string index $model end-3]]
        }
    }
    if {![llength $found]} {
        error "wavrel: no mos device in $cell"
    }
    return $found
}

proc headroom::vector {device quantity} {
    lassign $device name - - kind
    return "@n.xdut.$name.nsg13_lv_${kind}mos\[$quantity\]"
}

# margin of |vds| over vdsat for every device, in volts, from the printed op values
proc headroom::margins {log devices} {
    set values {}
    foreach {- key value} [regexp -all -inline -line {^(\S+)\s+=\s+(\S+)\s*$} $log] {
        dict set values [string tolower $key] $value
    }
    set result {}
    foreach device $devices {
        set pair {}
        foreach quantity {vds vdss} {
            set key [string tolower [vector $device $quantity]]
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                error "wavrel: no $quantity for [lindex $device 0] in the operating point"
            }
            lappend pair [dict get $values $key]
        }
        lassign $pair vds vdsat
        dict set result [lindex $device 0] [expr {abs($vds) - $vdsat}]
    }
    return $result
}

proc headroom::least {margins} {
    if {![dict size $margins]} {
        error "wavrel: no margin to judge"
    }
    return [tcl::mathfunc::min {*}[dict values $margins]]
}

proc headroom::main {} {
    set devices [devices [slurp [setting NETLIST]] wavrel_ota]
    set prints [lmap device $devices {
        string cat "print " [vector $device vds] " " [vector $device vdss]
    }]
    set path [file join [dir] headroom.sp]
    set file [open $path w]
    puts $file [join [list \
        "* wavrel_ota headroom, bias from wavrel_bias" \
        ".include [setting HEADER]" \
        ".include [setting NETLIST]" \
        ".include $::wavrel::bench::root/spice/wavrel_bias.spice" \
        "vsup vdd 0 dc [vdd]" \
        "vcm vcm 0 dc [expr {[vdd] / 3.0}]" \
        "xbias vdd 0 ibias ibias_vcm ibias_sq ibias_k wavrel_bias" \
        "vvcm ibias_vcm vdd 0" \
        "vsq ibias_sq vdd 0" \
        "vk ibias_k vdd 0" \
        "xdut vdd 0 vcm inn out ibias wavrel_ota" \
        "r2 out inn 212k" \
        ".control" \
        "op" \
        {*}$prints \
        ".endc" \
        ".end"] \n]
    close $file
    set here [pwd]
    cd [dir]
    try {
        set log [wavrel::bench::ngspice $path]
    } finally {
        cd $here
    }

    set margins [margins $log $devices]
    dict for {name margin} $margins {
        figure margin_${name}_mv [expr {$margin * 1e3}]
    }
    figure devices [dict size $margins]
    figure headroom_mv [expr {[least $margins] * 1e3}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    wavrel::bench::main headroom::main
}
