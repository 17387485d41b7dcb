package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require wavrel_sampler
set cases [file join $here cases sampler]

# each expected element is {value tolerance}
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

# count samples over cycles periods, with {order amplitude phase} tones on an offset
proc sampledTones {count cycles tones} {
    global pi
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set angle [expr {2.0 * $pi * $cycles * $index / $count}]
        set value 0.4
        foreach tone $tones {
            lassign $tone order amplitude phase
            set value [expr {$value + $amplitude * sin($order * $angle + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# a figure that falls by 0.05 per unit and meets -50 from 400 up
proc fallingFigure {setting} {
    expr {-30.0 - 0.05 * $setting}
}

# held samples

test held-1.1 {each instant in the hold after its track phase} -body {
    set data [wavrel::read_wrdata [file join $cases hold.txt]]
    wavrel::held [wavrel::scale $data] [wavrel::column $data v(hold)] {205e-9 1205e-9}
} -match within -result {{0.6 1e-12} {0.25 1e-12}}

test held-1.2 {interpolated on a tracking slope} -body {
    set data [wavrel::read_wrdata [file join $cases hold.txt]]
    wavrel::held [wavrel::scale $data] [wavrel::column $data v(hold)] {50e-9 1150e-9 2000e-9}
} -match within -result {{0.475 1e-12} {0.275 1e-12} {0.4 1e-12}}

test held-1.3 {an instant past the end of the record fails} -body {
    set data [wavrel::read_wrdata [file join $cases hold_short.txt]]
    wavrel::held [wavrel::scale $data] [wavrel::column $data v(hold)] {205e-9 1205e-9}
} -returnCodes error -match glob -result {wavrel: instants * are not inside the record*}

test held-1.4 {a garbled record fails} -body {
    set data [wavrel::read_wrdata [file join $cases hold_garbled.txt]]
    wavrel::held [wavrel::scale $data] [wavrel::column $data v(hold)] {205e-9 1205e-9}
} -returnCodes error -match glob -result {wavrel: *line 9 column 2: non-numeric field*}

test held-1.5 {a missing record fails} -body {
    wavrel::read_wrdata [file join $cases absent.txt]
} -returnCodes error -match glob -result {wavrel: no such file*}

test held-1.6 {instants out of order fail} -body {
    wavrel::held {0 1 2 3} {0 1 2 3} {2.5 1.5}
} -returnCodes error -match glob -result {wavrel: instants is not increasing*}

test held-1.7 {a value that is not a number fails} -body {
    wavrel::held {0 1 2 3} {0 1 x 3} {1.5}
} -returnCodes error -match glob -result {wavrel: values has a value that is not a finite number*}

# bins

test bins-1.1 {128 samples over 13 cycles} -body {
    wavrel::coherent_bins 128 13 9
} -result {13 26 39 52 63 50 37 24 11}

test bins-1.2 {48 samples over 5 cycles} -body {
    wavrel::coherent_bins 48 5 9
} -result {5 10 15 20 23 18 13 8 3}

test bins-1.3 {cycles sharing a factor with the count fold harmonics together} -body {
    wavrel::coherent_bins 120 24 9
} -returnCodes error -match glob -result {wavrel: harmonic 3 of 24 cycles in 120 samples falls in bin 48 with harmonic 2}

test bins-1.4 {a harmonic on the fundamental fails} -body {
    wavrel::coherent_bins 15 5 3
} -returnCodes error -match glob -result {wavrel: harmonic 2 of 5 cycles in 15 samples falls in bin 5 with the fundamental}

test bins-1.5 {a harmonic at half the sample rate fails} -body {
    wavrel::coherent_bins 16 3 8
} -returnCodes error -match glob -result {*harmonic 8 of 3 cycles in 16 samples falls in the bin at half the sample rate}

test bins-1.6 {a fundamental at half the sample rate fails} -body {
    wavrel::coherent_bins 16 8 2
} -returnCodes error -match glob -result {*at or above half the sample rate}

test bins-1.7 {garbled counts fail} -body {
    list [catch {wavrel::coherent_bins 48.5 5 9}] [catch {wavrel::coherent_bins 48 0 9}] \
        [catch {wavrel::coherent_bins 48 5 1}] [catch {wavrel::coherent_bins 4 1 2}]
} -result {1 1 1 1}

# thd of samples

test sample_thd-1.1 {known second and third harmonic} -body {
    set samples [sampledTones 48 5 {{1 0.2 0.3} {2 0.02 1.0} {3 0.006 -0.5}}]
    set result [wavrel::sample_thd $samples 5]
    list [dict get $result fundamental] {*}[lrange [dict get $result harmonics] 0 2] \
        [dict get $result thd_dbc]
} -match within -result {{0.2 1e-12} {0.02 1e-12} {0.006 1e-12} {0 1e-12} {-19.6257 0.001}}

test sample_thd-1.2 {third over second in the other order} -body {
    set samples [sampledTones 128 13 {{1 0.2 -1.2} {2 0.001 0.4} {3 0.01 2.0}}]
    set result [wavrel::sample_thd $samples 13]
    list [dict get $result fundamental] {*}[lrange [dict get $result harmonics] 0 1] \
        [dict get $result thd_dbc]
} -match within -result {{0.2 1e-12} {0.001 1e-12} {0.01 1e-12} {-25.9772 0.001}}

test sample_thd-1.3 {a ninth harmonic folded below the fundamental} -body {
    set samples [sampledTones 48 5 {{1 0.2 0.0} {9 0.002 0.7}}]
    set result [wavrel::sample_thd $samples 5]
    list [lindex [dict get $result harmonics] end] [dict get $result thd_dbc]
} -match within -result {{0.002 1e-12} {-40.0 0.001}}

test sample_thd-1.4 {floor of a pure tone} -body {
    set samples [sampledTones 48 5 {{1 0.2 0.3}}]
    expr {[dict get [wavrel::sample_thd $samples 5] thd_dbc] < -200.0}
} -result 1

test sample_thd-1.5 {a flat record has no fundamental} -body {
    wavrel::sample_thd [lrepeat 48 0.0] 5
} -returnCodes error -match glob -result {wavrel: no fundamental in bin 5}

test sample_thd-1.6 {a garbled sample fails} -body {
    set samples [sampledTones 48 5 {{1 0.2 0.3}}]
    lset samples 17 0.2x
    wavrel::sample_thd $samples 5
} -returnCodes error -match glob -result {wavrel: samples has a value that is not a finite number at index 17*}

test sample_thd-1.7 {too few samples fail} -body {
    wavrel::sample_thd {0.1 0.2 0.3 0.2 0.1 0.0 -0.1} 1
} -returnCodes error -match glob -result {wavrel: samples has 7 points, at least 8 are needed}

test sample_thd-1.8 {an empty record fails} -body {
    wavrel::sample_thd {} 5
} -returnCodes error -match glob -result {wavrel: samples has 0 points*}

# shortest passing setting

test shortest-1.1 {bisection onto a known threshold} -body {
    set result [wavrel::shortest_passing fallingFigure 20 900 6 -50.0]
    list [dict get $result met] [dict get $result shortest] [expr {[llength [dict get $result tried]] / 2}] \
        [dict get $result best] [dict get $result best_figure]
} -result {1 405 7 900 -75.0}

test shortest-1.2 {the tried settings in order} -body {
    dict keys [dict get [wavrel::shortest_passing fallingFigure 20 900 6 -50.0] tried]
} -result {900 460 240 350 405 377 391}

test shortest-1.3 {a passing lower end is tried once every step has passed} -body {
    set result [wavrel::shortest_passing fallingFigure 500 900 3 -50.0]
    list [dict get $result shortest] [dict keys [dict get $result tried]]
} -result {500 {900 700 600 550 500}}

test shortest-1.4 {a failing lower end keeps the last pass} -body {
    set result [wavrel::shortest_passing fallingFigure 380 900 3 -50.0]
    list [dict get $result shortest] [dict keys [dict get $result tried]]
} -result {445 {900 640 510 445 380}}

test shortest-1.5 {a failing upper end is a miss} -body {
    set result [wavrel::shortest_passing {apply {{x} {expr {-20.0 - 0.01 * $x}}}} 20 900 6 -50.0]
    list [dict get $result met] [dict get $result shortest] [dict get $result best] [dict get $result best_figure]
} -result {0 {} 900 -29.0}

test shortest-1.6 {the best figure, lower end best} -body {
    set result [wavrel::shortest_passing {apply {{x} {expr {$x < 100 ? -70.0 : -60.0}}}} 20 900 0 -50.0]
    list [dict get $result shortest] [dict get $result best] [dict get $result best_figure]
} -result {20 20 -70.0}

test shortest-1.7 {the best figure, upper end best} -body {
    set result [wavrel::shortest_passing {apply {{x} {expr {$x < 100 ? -60.0 : -70.0}}}} 20 900 0 -50.0]
    list [dict get $result shortest] [dict get $result best] [dict get $result best_figure]
} -result {20 900 -70.0}

test shortest-1.8 {an evaluation that fails stops the search} -body {
    wavrel::shortest_passing {apply {{x} {error "ngspice failed"}}} 20 900 6 -50.0
} -returnCodes error -match glob -result {wavrel: evaluate failed at 900: ngspice failed}

test shortest-1.9 {an evaluation that is not a number stops the search} -body {
    wavrel::shortest_passing {apply {{x} {return nan}}} 20 900 6 -50.0
} -returnCodes error -match glob -result {wavrel: evaluate returned nan at 900, not a number}

test shortest-1.10 {garbled bounds fail} -body {
    list [catch {wavrel::shortest_passing fallingFigure 900 20 6 -50.0}] \
        [catch {wavrel::shortest_passing fallingFigure 20 900 6.5 -50.0}] \
        [catch {wavrel::shortest_passing fallingFigure 20 9e2 6 -50.0}] \
        [catch {wavrel::shortest_passing fallingFigure 20 900 6 low}]
} -result {1 1 1 1}

cleanupTests
