package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches ota_headroom.tcl]
set cases [file join $here cases headroom]

proc readCase {name} {
    set file [open [file join $::cases $name]]
    set text [read $file]
    close $file
    return $text
}

proc rounded {margins} {
    dict map {name margin} $margins {format %.3f $margin}
}

set devices [headroom::devices [readCase netlist.spice] wavrel_ota]

test headroom-1 {mos devices with their drain and source, the shorted dummy and the resistor left out} {
    set devices
} {{x0 d1 tail p} {x1 tail o1 p} {x3 o1 s4 n}}

test headroom-2 {margin is |vds| less vdsat, so a reversed pmos and a device in triode both read right} {
    rounded [headroom::margins [readCase op.log] $devices]
} {x0 0.200 x1 0.140 x3 -0.020}

test headroom-3 {a device with no printed value fails} -body {
    headroom::margins [readCase op.log] [concat $devices {{x9 a b n}}]
} -returnCodes error -match glob -result {*no vds for x9*}

test headroom-4 {a garbled value fails} -body {
    headroom::margins [string map {1.400000e-01 ?????????} [readCase op.log]] $devices
} -returnCodes error -match glob -result {*no vdss for x3*}

test headroom-5 {a netlist without the cell fails} -body {
    headroom::devices [readCase netlist.spice] wavrel_res
} -returnCodes error -match glob -result {*no .subckt wavrel_res*}

test headroom-6 {a cell with no mos device fails} -body {
    headroom::devices ".subckt wavrel_ota a b\nxr a b vss rppd w=1u l=2u\n.ends\n" wavrel_ota
} -returnCodes error -match glob -result {*no mos device*}

test headroom-7 {the least margin, in both orders} {
    list [headroom::least {x0 0.2 x1 -0.03}] [headroom::least {x1 -0.03 x0 0.2}]
} {-0.03 -0.03}

test headroom-8 {no margin at all fails} -body {
    headroom::least {}
} -returnCodes error -match glob -result {*no margin*}

cleanupTests
