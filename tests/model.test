package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require wavrel_model

proc withinTolerance {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair target tolerance
        if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within withinTolerance

set pi [expr {acos(-1.0)}]

# a section of 50 kohm with 16 pF and 150 fF units
proc centres {codes} {
    lmap code $codes {expr {1.0 / (2.0 * $::pi * 50e3 * (16e-12 + $code * 150e-15))}}
}

# sine about a centre, sampled every step, with an envelope a exp(rate t)
proc growingSine {freq amplitude rate centre stop step} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {$centre + $amplitude * exp($rate * $t) * sin(2.0 * $::pi * $freq * $t)}]
    }
    list $times $values
}

# an oscillation at out and a squarer on it, 0 to 1.2 V, with its edges delayed
proc squared {freq stop step delay {drop ""} {extra ""}} {
    lassign [growingSine $freq 0.17 0.0 0.4 $stop $step] times out
    set osc {}
    foreach t $times {
        set phase [expr {fmod(($t - $delay) * $freq, 1.0)}]
        set cycle [expr {int(floor(($t - $delay) * $freq))}]
        set high [expr {$t >= $delay && $phase < 0.5}]
        if {$cycle == $drop} {
            set high 0
        }
        if {$extra ne "" && abs($t - $extra) < 0.05 / $freq} {
            set high [expr {!$high}]
        }
        lappend osc [expr {$high ? 1.2 : 0.0}]
    }
    list $times $out $osc
}

# centre frequency fit

test fit-1.1 {known section from three codes} -body {
    set fit [wavrel::fit_centre {0 128 255} [centres {0 128 255}] 150e-15]
    list [dict get $fit r_eff] [dict get $fit c_fixed] [dict get $fit residual_pct]
} -match within -result {{50e3 1e-6} {16e-12 1e-20} {0 1e-9}}

test fit-1.2 {codes in another order give the same line} -body {
    set fit [wavrel::fit_centre {255 0 128} [centres {255 0 128}] 150e-15]
    list [dict get $fit r_eff] [dict get $fit c_fixed]
} -match within -result {{50e3 1e-6} {16e-12 1e-20}}

test fit-1.3 {a unit read twice as large halves r_eff and c_fixed follows} -body {
    set fit [wavrel::fit_centre {0 128 255} [centres {0 128 255}] 300e-15]
    list [dict get $fit r_eff] [dict get $fit c_fixed]
} -match within -result {{25e3 1e-6} {32e-12 1e-20}}

test fit-1.4 {residual is the worst code's, with its sign} -body {
    # code 128 read 1% high pulls the line 0.33% of its period down, which is 0.73% of code 0's
    set freqs [centres {0 128 255}]
    lset freqs 1 [expr {[lindex $freqs 1] * 1.01}]
    dict get [wavrel::fit_centre {0 128 255} $freqs 150e-15] residual_pct
} -match within -result {{0.7285 0.001}}

test fit-1.5 {model_centre at the fitted values} -body {
    wavrel::model_centre 50e3 16e-12 150e-15 100
} -match within -result {{102680.6 0.1}}

test fit-2.1 {one code only} -body {
    wavrel::fit_centre {5 5} {100e3 100e3} 150e-15
} -returnCodes error -match glob -result {wavrel: the fit needs at least two different codes*}

test fit-2.2 {frequency rising with the code} -body {
    wavrel::fit_centre {0 255} {50e3 100e3} 150e-15
} -returnCodes error -match glob -result {wavrel: centre frequency does not fall with the code*}

test fit-2.3 {garbled frequency} -body {
    wavrel::fit_centre {0 128 255} {100e3 nan 50e3} 150e-15
} -returnCodes error -match glob -result {wavrel: frequencies has a value that is not a finite number*}

test fit-2.4 {missing frequency} -body {
    wavrel::fit_centre {0 128 255} {100e3 50e3} 150e-15
} -returnCodes error -match glob -result {wavrel: code and frequency lists differ in length*}

# code for a frequency

test code-1.1 {nearest code to 100 kHz} -body {
    # 1/(2 pi 50k 100k) = 31.831 pF, so code 105.54
    wavrel::code_for [dict create r_eff 50e3 c_fixed 16e-12 c_unit 150e-15] 100e3 0 255
} -result 106

test code-1.2 {bounded by the array} -body {
    set fit [dict create r_eff 200e3 c_fixed 16e-12 c_unit 150e-15]
    list [wavrel::code_for $fit 100e3 0 255] [wavrel::code_for $fit 10e3 0 255]
} -result {0 255}

test code-2.1 {negative target} -body {
    wavrel::code_for [dict create r_eff 50e3 c_fixed 16e-12 c_unit 150e-15] -100e3 0 255
} -returnCodes error -match glob -result {wavrel: target frequency must be positive*}

# osc edges against the oscillation

test edge-check-1.1 {one edge a period} -body {
    lassign [squared 100e3 200e-6 50e-9 0.4e-6] times out osc
    set check [wavrel::edge_check $times $out 0.4 $osc 0.6 15e-6]
    list [dict get $check expected] [dict get $check seen]
} -result {17 17}

test edge-check-1.2 {a missing edge} -body {
    lassign [squared 100e3 200e-6 50e-9 0.4e-6 9] times out osc
    set check [wavrel::edge_check $times $out 0.4 $osc 0.6 15e-6]
    list [dict get $check expected] [dict get $check seen]
} -result {17 16}

test edge-check-1.3 {an extra edge inside a high half} -body {
    lassign [squared 100e3 200e-6 50e-9 0.4e-6 "" 102.5e-6] times out osc
    set check [wavrel::edge_check $times $out 0.4 $osc 0.6 15e-6]
    list [dict get $check expected] [dict get $check seen]
} -result {17 18}

test edge-check-2.1 {too few crossings} -body {
    lassign [squared 100e3 200e-6 50e-9 0.4e-6] times out osc
    wavrel::edge_check $times $out 0.4 $osc 0.6 185e-6
} -returnCodes error -match glob -result {wavrel: * rising crossings of out after *}

# kick and growth

test kick-1.1 {step up and down after an edge} -body {
    set times {0 1e-6 2e-6 3e-6 4e-6 5e-6}
    list [wavrel::kick_size $times {0.4 0.4 0.43 0.41 0.4 0.4} 1e-6 3e-6] \
        [wavrel::kick_size $times {0.4 0.4 0.38 0.41 0.4 0.4} 1e-6 3e-6]
} -match within -result {{0.03 1e-12} {-0.02 1e-12}}

test kick-2.1 {window past the record} -body {
    wavrel::kick_size {0 1e-6 2e-6} {0.4 0.4 0.4} 1e-6 5e-6
} -returnCodes error -match glob -result {wavrel: edge 1e-6 s and window 5e-6 s are not inside the record*}

test growth-1.1 {envelope time constant of 64 us} -body {
    lassign [growingSine 100e3 0.01 [expr {1.0 / 64e-6}] 0.4 125e-6 20e-9] times values
    wavrel::growth_rate $times $values 0.4 10e-6 120e-6
} -match within -result {{15625 50}}

test growth-1.2 {a decaying envelope gives a negative rate} -body {
    lassign [growingSine 100e3 0.1 [expr {-1.0 / 32e-6}] 0.4 125e-6 20e-9] times values
    wavrel::growth_rate $times $values 0.4 10e-6 120e-6
} -match within -result {{-31250 100}}

test growth-1.3 {peaks of a limited oscillation above the ceiling are left out} -body {
    lassign [growingSine 100e3 0.01 [expr {1.0 / 64e-6}] 0.4 125e-6 20e-9] times values
    set values [lmap value $values {expr {0.4 + max(-0.05, min(0.05, $value - 0.4))}}]
    wavrel::growth_rate $times $values 0.4 10e-6 120e-6 0.04
} -match within -result {{15625 50}}

test growth-2.1 {too short a window} -body {
    lassign [growingSine 100e3 0.01 0.0 0.4 125e-6 20e-9] times values
    wavrel::growth_rate $times $values 0.4 10e-6 20e-6
} -returnCodes error -match glob -result {wavrel: * crossings of 0.4 in the window, at least 5 are needed}

test growth-2.2 {every peak above the ceiling} -body {
    lassign [growingSine 100e3 0.1 0.0 0.4 125e-6 20e-9] times values
    wavrel::growth_rate $times $values 0.4 10e-6 120e-6 0.05
} -returnCodes error -match glob -result {wavrel: 0 peaks below 0.05 in the window, at least 4 are needed}

# model card

test card-1.1 {parameters in order} -body {
    wavrel::model_card wavrel_va {r_eff 54.3e3 ratio 0.9876 kick 0}
} -result {.model wavrel_va wavrel r_eff=54300 ratio=0.9876 kick=0}

test card-2.1 {unknown parameter} -body {
    wavrel::model_card wavrel_va {r_eff 54.3e3 q_pin 2}
} -returnCodes error -result {wavrel: the model wavrel has no parameter q_pin}

test card-2.2 {garbled value} -body {
    wavrel::model_card wavrel_va {r_eff fast}
} -returnCodes error -match glob -result {wavrel: r_eff is not a finite number*}

# model ports

set root [file dirname $here]
set cases [file join $here cases model]

proc subcktPins {path name} {
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp -line "^\\.subckt $name (.*)\$" $text - pins]} {
        error "no subcircuit $name in $path"
    }
    return [regexp -all -inline {\S+} $pins]
}

test pins-1.1 {the model takes the top cell's name and pin order} -body {
    set model [wavrel::model_pins]
    set cell [subcktPins [file join $root spice wavrel.spice] wavrel]
    list [expr {$model eq $cell}] [lindex $model 4] [llength $model]
} -result {1 vcm 17}

test pins-1.2 {a module of another name} -body {
    wavrel::model_pins [file join $cases section.va]
} -returnCodes error -match glob -result {*declares the module wavrel_section, not wavrel}

test pins-2.1 {a source with no module} -body {
    wavrel::model_pins [file join $cases no_module.va]
} -returnCodes error -match glob -result {*declares 0 modules, exactly 1 is needed}

test pins-2.2 {a missing source} -body {
    wavrel::model_pins [file join $cases absent.va]
} -returnCodes error -match glob -result {wavrel: no model source at *absent.va}

cleanupTests
