package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require wavrel_measure
set cases [file join $here cases]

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

# synthetic signals

set pi [expr {acos(-1.0)}]

proc logSweep {start decades perDecade} {
    set freqs {}
    for {set i 0} {$i <= $decades * $perDecade} {incr i} {
        lappend freqs [expr {$start * 10.0 ** ($i / double($perDecade))}]
    }
    return $freqs
}

proc biquadMagnitudes {freqs f0 q} {
    lmap f $freqs {
        set x [expr {$f / $f0}]
        expr {($x / $q) / sqrt((1.0 - $x * $x) ** 2 + ($x / $q) ** 2)}
    }
}

proc complexMultiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complexAdd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc complexDivide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc realPole {f p} {
    complexDivide {1.0 0.0} [list 1.0 [expr {$f / $p}]]
}

proc notch {f f0 qZero qPole} {
    set x [expr {$f / $f0}]
    complexDivide [list [expr {1.0 - $x * $x}] [expr {$x / $qZero}]] \
        [list [expr {1.0 - $x * $x}] [expr {$x / $qPole}]]
}

# loop gain as {freqs re im} from a command that maps f to {re im}
proc loopGain {command} {
    set freqs [logSweep 10.0 7 40]
    set re {}
    set im {}
    foreach f $freqs {
        lassign [{*}$command $f] x y
        lappend re $x
        lappend im $y
    }
    list $freqs $re $im
}

proc onePoleLoop {f} {
    complexMultiply {1000.0 0.0} [realPole $f 1e3]
}

proc twoPoleLoop {f} {
    # first pole placed so that |T| is exactly 1 at the second pole (1 MHz)
    set first [expr {1e6 / sqrt(500000.0 - 1.0)}]
    complexMultiply {1000.0 0.0} [complexMultiply [realPole $f $first] [realPole $f 1e6]]
}

proc dipLoop {f} {
    complexMultiply [complexMultiply {10.0 0.0} [realPole $f 1e6]] \
        [complexMultiply [realPole $f 10e6] [notch $f 1e5 20.0 0.5]]
}

# amplifier of gain -A and output resistance zo driving a capacitor whose
# voltage returns to its input, as {tv ti t} at f, each {re im}
proc injectedLoop {f gain pole resistance capacitance} {
    global pi
    set a [complexMultiply [list $gain 0.0] [realPole $f $pole]]
    set zo [list $resistance 0.0]
    set zl [list 0.0 [expr {-1.0 / (2.0 * $pi * $f * $capacitance)}]]
    set tv [complexAdd $a [complexDivide $zo $zl]]
    set ti [complexMultiply [complexAdd $a {1.0 0.0}] [complexDivide $zl $zo]]
    set t [complexDivide [complexMultiply $a $zl] [complexAdd $zo $zl]]
    list $tv $ti $t
}

# the same over a sweep, as a dict of tv_re tv_im ti_re ti_im t_re t_im
proc injectedSweep {freqs args} {
    set columns [dict create]
    foreach f $freqs {
        foreach name {tv ti t} value [injectedLoop $f {*}$args] {
            dict lappend columns ${name}_re [lindex $value 0]
            dict lappend columns ${name}_im [lindex $value 1]
        }
    }
    return $columns
}

proc worstRelative {re im wantedRe wantedIm} {
    set worst 0.0
    foreach x $re y $im u $wantedRe v $wantedIm {
        set worst [expr {max($worst, hypot($x - $u, $y - $v) / hypot($u, $v))}]
    }
    return $worst
}

# uneven time grid, about 100 points per period of 100 kHz
proc unevenTimes {periods} {
    set period 1e-5
    set times {}
    set t 0.0
    set k 0
    while {$t <= $periods * $period} {
        lappend times $t
        set t [expr {$t + $period / 100.0 * (1.0 + 0.5 * sin(1.7 * $k))}]
        incr k
    }
    return $times
}

# time grid for a 100 kHz tone, steps of 50% to 150% of the mean
proc jitteredTimes {periods perPeriod} {
    set step [expr {1e-5 / $perPeriod}]
    set times {}
    set t 0.0
    set k 0
    while {$t <= $periods * 1e-5} {
        lappend times $t
        set t [expr {$t + $step * (1.0 + 0.5 * sin(0.9 * $k))}]
        incr k
    }
    return $times
}

proc twoTone {times} {
    global pi
    lmap t $times {
        expr {0.3 * sin(2.0 * $pi * 1e5 * $t) + 0.05 * sin(4.0 * $pi * 1e5 * $t)}
    }
}

# trim model, frequency falling with code
proc trimModel {code} {
    global evaluations
    incr evaluations
    expr {130e3 / (1.0 + $code / 256.0)}
}

# logic record at 1.2 V with a rise at each time in rises, high for the given time,
# through 1 ns ramps centred on the edges
proc logicRecord {rises high {stop ""}} {
    set times {0.0}
    set values {0.0}
    foreach rise $rises {
        foreach t [list [expr {$rise - 0.5e-9}] [expr {$rise + 0.5e-9}] \
                [expr {$rise + $high - 0.5e-9}] [expr {$rise + $high + 0.5e-9}]] \
                v {0.0 1.2 1.2 0.0} {
            lappend times $t
            lappend values $v
        }
    }
    lappend times [expr {$stop eq "" ? [lindex $times end] + 1e-6 : $stop}]
    lappend values 0.0
    list $times $values
}

# three irregular rising edges, then 20 periods of 10 us
proc lateRises {} {
    set rises {3.0e-6 11.0e-6 19.5e-6}
    for {set k 0} {$k <= 20} {incr k} {
        lappend rises [expr {(31.0 + 10.0 * $k) * 1e-6}]
    }
    return $rises
}

# read_wrdata

test read-1.1 {complex ac file keeps repeated names} -body {
    set data [wavrel::read_wrdata [file join $cases ac_small.txt]]
    list [dict get $data names] [llength [dict get $data columns]] \
        [llength [wavrel::scale $data]] [lindex [wavrel::column $data v(out) im] 1]
} -result {{frequency v(out) v(out) v(in) v(in)} 5 7 -0.019861335591}

test read-1.2 {transient file} -body {
    set data [wavrel::read_wrdata [file join $cases tran_small.txt]]
    list [dict get $data names] [llength [wavrel::scale $data]] [lindex [wavrel::scale $data] end]
} -result {{time v(out) v(in)} 11 7.6919747144e-7}

test read-2.1 {missing file} -body {
    wavrel::read_wrdata [file join $cases absent.txt]
} -returnCodes error -match glob -result {wavrel: no such file: *absent.txt}

test read-2.2 {empty file} -body {
    wavrel::read_wrdata [file join $cases empty.txt]
} -returnCodes error -match glob -result {wavrel: *empty.txt is empty}

test read-2.3 {garbled field} -body {
    wavrel::read_wrdata [file join $cases garbled.txt]
} -returnCodes error -match glob -result {wavrel: *garbled.txt line 4 column 3: non-numeric field -6.25847#8271e-02}

test read-2.4 {truncated last row} -body {
    wavrel::read_wrdata [file join $cases truncated.txt]
} -returnCodes error -match glob -result {wavrel: *truncated.txt line 6: 3 fields where the header has 5 (truncated row)}

test read-2.5 {nan field} -body {
    wavrel::read_wrdata [file join $cases nan.txt]
} -returnCodes error -match glob -result {wavrel: *nan.txt line 5 column 2: nan is not a finite number*}

test read-2.6 {header with one name per complex vector} -body {
    wavrel::read_wrdata [file join $cases header_mismatch.txt]
} -returnCodes error -match glob -result {wavrel: *line 2: 5 fields where the header has 3 (row does not match header)}

test read-2.7 {scale going back} -body {
    wavrel::read_wrdata [file join $cases not_increasing.txt]
} -returnCodes error -match glob -result {wavrel: *not_increasing.txt: scale (frequency) is not increasing at index 3*}

test read-2.8 {no header line} -body {
    wavrel::read_wrdata [file join $cases no_header.txt]
} -returnCodes error -match glob -result {wavrel: *line 1: numbers where the header of names should be*}

test read-2.9 {header and no data} -body {
    wavrel::read_wrdata [file join $cases header_only.txt]
} -returnCodes error -match glob -result {wavrel: *has 0 data rows, at least 2 are needed}

# column, scale, db, phase

test column-1.1 {magnitude of complex and real vectors} -body {
    set data [dict create names {frequency v(a) v(a) v(b)} columns {{1 2} {3 -6} {4 8} {-2 5}}]
    list [wavrel::column $data v(a) mag] [wavrel::column $data v(b) mag] [wavrel::column $data v(a)]
} -result {{5.0 10.0} {2.0 5.0} {3 -6}}

test column-1.2 {imaginary part of a real vector} -body {
    wavrel::column [dict create names {time v(b)} columns {{0 1} {1 2}}] v(b) im
} -returnCodes error -match glob -result {wavrel: v(b) is real*}

test column-1.3 {absent vector} -body {
    wavrel::column [dict create names {time v(b)} columns {{0 1} {1 2}}] v(c)
} -returnCodes error -match glob -result {wavrel: no vector named v(c)*}

test db-1.1 {decibels} -body {
    wavrel::db {1 10 0.5}
} -match within -result {{0 1e-12} {20 1e-12} {-6.0206 1e-4}}

test db-1.2 {zero has no decibels} -body {
    wavrel::db {1 0}
} -returnCodes error -match glob -result {wavrel: db of a value that is not positive at index 1*}

test phase-1.1 {unwrapped beyond 180} -body {
    global pi
    set angles {0 100 200 300 400 -50}
    set re [lmap a $angles {expr {cos($a * $pi / 180.0)}}]
    set im [lmap a $angles {expr {sin($a * $pi / 180.0)}}]
    wavrel::phase_deg $re $im
} -match within -result {{0 1e-9} {100 1e-9} {200 1e-9} {300 1e-9} {400 1e-9} {310 1e-9}}

test phase-1.2 {negative real axis starts at +180} -body {
    wavrel::phase_deg {-1.0 -1.0} {-0.0 -0.1}
} -match within -result {{180 1e-12} {185.7106 1e-4}}

# peak and bandwidth

test peak-1.1 {q 10 biquad off the grid, 40 points per decade} -body {
    set freqs [logSweep 1e3 3 40]
    set result [wavrel::peak $freqs [biquadMagnitudes $freqs 103.7e3 10.0]]
    list [dict get $result freq] [dict get $result mag] [dict get $result index]
} -match within -result {{103.7e3 103.7} {1.0 0.005} {81 0}}

test peak-1.2 {larger of two peaks, first order} -body {
    dict get [wavrel::peak {1 2 3 4 5 6 7 8 9} {1 2 5 2 1 3 9 3 1}] index
} -result 6

test peak-1.3 {larger of two peaks, second order} -body {
    dict get [wavrel::peak {1 2 3 4 5 6 7 8 9} {1 3 9 3 1 2 5 2 1}] index
} -result 2

test peak-1.4 {peak beyond the sweep} -body {
    set freqs [logSweep 1e3 1 40]
    wavrel::peak $freqs [biquadMagnitudes $freqs 100e3 10.0]
} -returnCodes error -match glob -result {wavrel: largest magnitude is at the last point*outside*}

test bandwidth-1.1 {q 10 biquad, 40 points per decade} -body {
    set freqs [logSweep 1e3 3 40]
    set result [wavrel::bandwidth $freqs [biquadMagnitudes $freqs 103.7e3 10.0]]
    list [dict get $result peak_freq] [dict get $result q] \
        [dict get $result low] [dict get $result high]
} -match within -result {{103.7e3 103.7} {10.0 0.1} {98.6445e3 50} {109.0145e3 50}}

test bandwidth-1.2 {upper -3 dB point beyond the sweep} -body {
    set freqs [logSweep 1e4 1.025 200]
    wavrel::bandwidth $freqs [biquadMagnitudes $freqs 103.7e3 10.0]
} -returnCodes error -match glob -result {wavrel: upper -3 dB point is above the sweep*}

# crossings

test crossings-1.1 {rise then fall} -body {
    set result [wavrel::crossings {0 1 2 3 4} {0 1 3 1 0} 2.0]
    list [lmap c $result {dict get $c direction}] [lmap c $result {dict get $c x}] \
        [lmap c $result {dict get $c index}]
} -result {{rise fall} {1.5 2.5} {1 2}}

test crossings-1.2 {fall then rise} -body {
    set result [wavrel::crossings {0 1 2 3} {3 1 1 4} 2.0]
    list [lmap c $result {dict get $c direction}] [lmap c $result {format %.6f [dict get $c x]}]
} -result {{fall rise} {0.500000 2.333333}}

test crossings-1.3 {no crossing gives an empty list} -body {
    wavrel::crossings {0 1 2} {0 1 0} 5.0
} -result {}

test crossings-1.4 {log interpolation} -body {
    set result [wavrel::crossings_log {1e3 1e5} {0.0 -40.0} -20.0]
    list [format %.6g [dict get [lindex $result 0] x]] [dict get [lindex $result 0] direction]
} -result {10000 fall}

# edges and oscillation

test edges-1.1 {rise and fall of a 30% duty square wave} -body {
    lassign [logicRecord {5e-6 15e-6 25e-6} 3e-6] times values
    concat [wavrel::edges $times $values 0.6 rise] [wavrel::edges $times $values 0.6 fall]
} -match within -result {{5e-6 1e-15} {15e-6 1e-15} {25e-6 1e-15} {8e-6 1e-15} {18e-6 1e-15} {28e-6 1e-15}}

test edges-1.2 {t_from drops the early edges} -body {
    lassign [logicRecord [lateRises] 4e-6] times values
    set edges [wavrel::edges $times $values 0.6 rise 15e-6]
    list [llength $edges] [lindex $edges 0] [lindex $edges 1]
} -match within -result {{22 0} {19.5e-6 1e-15} {31e-6 1e-15}}

test edges-1.3 {no edge gives an empty list} -body {
    list [wavrel::edges {0 1 2} {0.0 0.5 0.0} 0.6 rise] [wavrel::edges {0 1 2} {0.0 1.2 1.2} 0.6 fall]
} -result {{} {}}

test edges-2.1 {lists of unequal length} -body {
    wavrel::edges {0 1 2} {0.0 1.2} 0.6 rise
} -returnCodes error -result {wavrel: time and value lists differ in length (3 and 2)}

test edges-2.2 {value that is not a number} -body {
    wavrel::edges {0 1 2} {0.0 high 0.0} 0.6 rise
} -returnCodes error -result {wavrel: values has a value that is not a finite number at index 1 (high)}

test edges-2.3 {unknown direction} -body {
    wavrel::edges {0 1 2} {0.0 1.2 0.0} 0.6 up
} -returnCodes error -result {wavrel: unknown direction up (rise or fall)}

test edges-2.4 {t_from after the record} -body {
    wavrel::edges {0 1 2} {0.0 1.2 0.0} 0.6 rise 2
} -returnCodes error -match glob -result {wavrel: t_from 2.0 is not inside the record*}

test oscillation-1.1 {100 kHz after three irregular edges} -body {
    lassign [logicRecord [lateRises] 4e-6] times values
    set result [wavrel::oscillation [wavrel::edges $times $values 0.6 rise]]
    list [dict get $result freq] [dict get $result built] [dict get $result index] \
        [dict get $result early] [dict get $result count]
} -match within -result {{100e3 1e-4} {31e-6 1e-15} {3 0} {3 0} {24 0}}

test oscillation-1.2 {same record from t_from} -body {
    lassign [logicRecord [lateRises] 4e-6] times values
    set result [wavrel::oscillation [wavrel::edges $times $values 0.6 rise 15e-6]]
    list [dict get $result freq] [dict get $result built] [dict get $result early]
} -match within -result {{100e3 1e-4} {31e-6 1e-15} {1 0}}

test oscillation-1.3 {period 1.5% long is inside 2% and outside 1%} -body {
    # periods of 10.25, 10.15, then 10 us
    set edges {0.0 10.25e-6 20.4e-6}
    for {set k 1} {$k <= 16} {incr k} {
        lappend edges [expr {(20.4 + 10.0 * $k) * 1e-6}]
    }
    set loose [wavrel::oscillation $edges]
    set tight [wavrel::oscillation $edges 16 0.01]
    list [dict get $loose built] [dict get $loose early] [dict get $tight built] [dict get $tight early]
} -match within -result {{10.25e-6 1e-15} {1 0} {20.4e-6 1e-15} {2 0}}

test oscillation-1.4 {frequency over fewer periods} -body {
    set edges {0.0 8e-6 16e-6 26e-6 36e-6 46e-6 56e-6}
    set result [wavrel::oscillation $edges 4]
    list [dict get $result freq] [dict get $result built] [dict get [wavrel::oscillation $edges 6 0.5] freq]
} -match within -result {{100e3 1e-4} {16e-6 1e-15} {107142.857142857 1e-4}}

test oscillation-1.5 {regular from the first edge} -body {
    set result [wavrel::oscillation {0.0 10e-6 20e-6 30e-6 40e-6} 4]
    list [dict get $result built] [dict get $result early] [dict get $result count]
} -result {0.0 0 5}

test oscillation-2.1 {too few edges} -body {
    wavrel::oscillation [lrange [lateRises] 0 15]
} -returnCodes error -result {wavrel: 16 edges, at least 17 are needed for a frequency over 16 periods}

test oscillation-2.2 {last period off} -body {
    wavrel::oscillation {0 10 20 30 40 52} 4
} -returnCodes error -result {wavrel: oscillation is not regular at the end, the last period (12 s) is more than 2.0% off the mean of the last 4 (10.5 s)}

test oscillation-2.3 {edges going back} -body {
    wavrel::oscillation {0 10 20 15 30} 2
} -returnCodes error -match glob -result {wavrel: edges is not increasing at index 3*}

test regular-1.1 {periods after three irregular edges} -body {
    lassign [logicRecord [lateRises] 4e-6] times values
    wavrel::regular_periods [wavrel::edges $times $values 0.6 rise]
} -result 20

test regular-1.2 {too few edges and a last period off give zero} -body {
    list [wavrel::regular_periods {0 10 20} 4] [wavrel::regular_periods {0 10 20 30 40 52} 4]
} -result {0 0}

test regular-1.3 {a regular run that reaches back to the first edge} -body {
    wavrel::regular_periods {0.0 10e-6 20e-6 30e-6 40e-6 50e-6 60e-6} 4
} -result 6

test regular-2.1 {edges going back} -body {
    wavrel::regular_periods {0 10 20 15 30 40 50} 2
} -returnCodes error -match glob -result {wavrel: edges is not increasing at index 3*}

test regular-2.2 {a garbled edge} -body {
    wavrel::regular_periods {0 10 x 30} 2
} -returnCodes error -match glob -result {*not a finite number at index 2*}

test regular-2.3 {a tolerance of zero} -body {
    wavrel::regular_periods {0 10 20 30 40} 2 0
} -returnCodes error -match glob -result {*tolerance must be positive, not 0*}

# loop margin

test loop-1.1 {one pole, unity at 1 MHz} -body {
    set result [wavrel::loop_margin {*}[loopGain onePoleLoop]]
    list [dict get $result pm_deg] [dict get $result ugf]
} -match within -result {{90.06 0.05} {1e6 1e3}}

test loop-1.2 {second pole at the unity frequency} -body {
    set result [wavrel::loop_margin {*}[loopGain twoPoleLoop]]
    list [dict get $result pm_deg] [dict get $result ugf] [llength [dict get $result crossings]]
} -match within -result {{45.08 0.2} {1e6 2e3} {1 0}}

test loop-1.3 {dip below unity near 100 kHz, judged at the highest crossing} -body {
    set result [wavrel::loop_margin {*}[loopGain dipLoop] 1e4 1e6]
    set directions [lmap c [dict get $result crossings] {dict get $c direction}]
    list $directions [dict get $result pm_deg] [dict get $result ugf] \
        [dict get $result min_gain] [dict get $result min_gain_freq]
} -match glob -result {{fall rise fall} 60.7* 78*.* 0.248* 100000.0}

test loop-1.4 {no unity crossing} -body {
    wavrel::loop_margin {1e3 1e4 1e5} {10.0 5.0 2.0} {0.0 -1.0 -1.0}
} -returnCodes error -match glob -result {wavrel: loop gain never crosses unity*}

# double injection

test double-1.1 {voltage and current injection give the loop gain of a known loop} -body {
    set loop [injectedSweep {100.0 1e4 159.15e3 1e6 1e7} 1000.0 1e3 1e3 1e-9]
    lassign [wavrel::double_injection [dict get $loop tv_re] [dict get $loop tv_im] \
        [dict get $loop ti_re] [dict get $loop ti_im]] re im
    expr {[worstRelative $re $im [dict get $loop t_re] [dict get $loop t_im]] < 1e-9}
} -result 1

test double-1.2 {swapping Tv and Ti gives the same loop gain} -body {
    set loop [injectedSweep {100.0 1e4 159.15e3 1e6 1e7} 1000.0 1e3 1e3 1e-9]
    set forward [wavrel::double_injection [dict get $loop tv_re] [dict get $loop tv_im] \
        [dict get $loop ti_re] [dict get $loop ti_im]]
    set swapped [wavrel::double_injection [dict get $loop ti_re] [dict get $loop ti_im] \
        [dict get $loop tv_re] [dict get $loop tv_im]]
    expr {[worstRelative {*}$swapped {*}$forward] < 1e-12}
} -result 1

test double-1.3 {a very large Ti gives Tv back} -body {
    set loop [injectedSweep {100.0 1e4 159.15e3 1e6 1e7} 1000.0 1e3 1e3 1e-9]
    set count [llength [dict get $loop tv_re]]
    lassign [wavrel::double_injection [dict get $loop tv_re] [dict get $loop tv_im] \
        [lrepeat $count 1e15] [lrepeat $count 0.0]] re im
    expr {[worstRelative $re $im [dict get $loop tv_re] [dict get $loop tv_im]] < 1e-9}
} -result 1

test double-1.4 {margin of a two-pole loop from both injections} -body {
    global pi
    # load pole at 1 MHz and amplifier pole as in twoPoleLoop, so |T| is 1 at 1 MHz
    set freqs [logSweep 10.0 7 40]
    set first [expr {1e6 / sqrt(500000.0 - 1.0)}]
    set loop [injectedSweep $freqs 1000.0 $first 1e3 [expr {1.0 / (2.0 * $pi * 1e3 * 1e6)}]]
    set gain [wavrel::double_injection [dict get $loop tv_re] [dict get $loop tv_im] \
        [dict get $loop ti_re] [dict get $loop ti_im]]
    set result [wavrel::loop_margin $freqs {*}$gain]
    list [dict get $result pm_deg] [dict get $result ugf] [llength [dict get $result crossings]]
} -match within -result {{45.08 0.2} {1e6 2e3} {1 0}}

test double-2.1 {lists of unequal length} -body {
    wavrel::double_injection {1.0 2.0 3.0} {0.0 0.0 0.0} {1.0 2.0} {0.0 0.0}
} -returnCodes error -result {wavrel: Tv and Ti lists differ in length (3 and 2)}

test double-2.2 {value that is not a number} -body {
    wavrel::double_injection {1.0 2.0} {0.0 0.0} {1.0 2.0} {0.0 abc}
} -returnCodes error -result {wavrel: Ti imaginary part has a value that is not a finite number at index 1 (abc)}

test double-2.3 {denominator zero} -body {
    wavrel::double_injection {1.0 -2.0} {0.0 1.0} {3.0 0.0} {0.0 -1.0}
} -returnCodes error -match glob -result {wavrel: Tv + Ti + 2 is zero at index 1*}

# lock-in and distortion

test lockin-1.1 {fundamental of two tones on an uneven grid} -body {
    set times [unevenTimes 20]
    set result [wavrel::lockin $times [twoTone $times] 1e5]
    list [dict get $result amp] [dict get $result phase_deg] [dict get $result mean]
} -match within -result {{0.3 1e-4} {-90 0.05} {0 1e-4}}

test lockin-1.2 {second harmonic over whole fundamental cycles} -body {
    set times [unevenTimes 20]
    set result [wavrel::lockin $times [twoTone $times] 2e5 5e-5 20]
    list [dict get $result amp] [dict get $result phase_deg]
} -match within -result {{0.05 1e-4} {-90 0.2}}

test lockin-1.3 {shifted tone on an offset} -body {
    global pi
    set times [unevenTimes 20]
    set values [lmap t $times {expr {0.6 + 0.2 * cos(2.0 * $pi * 1e5 * $t + $pi / 6.0)}}]
    set result [wavrel::lockin $times $values 1e5 2e-5 10]
    list [dict get $result amp] [dict get $result phase_deg] [dict get $result mean]
} -match within -result {{0.2 1e-4} {30 0.05} {0.6 1e-4}}

test lockin-1.4 {window longer than the record} -body {
    set times [unevenTimes 20]
    wavrel::lockin $times [twoTone $times] 1e5 1e-4 15
} -returnCodes error -match glob -result {wavrel: window of 15 cycles*longer than the record*}

test lockin-1.5 {tone at half the sample rate} -body {
    global pi
    set times {}
    for {set k 0} {$k <= 200} {incr k} {
        lappend times [expr {$k * 1e-6}]
    }
    set values [lmap t $times {expr {sin(2.0 * $pi * 5e5 * $t)}}]
    wavrel::lockin $times $values 5e5
} -returnCodes error -match glob -result {wavrel: too few points per period to measure a tone at 5*}

test thd-1.1 {two tones} -body {
    set times [unevenTimes 20]
    set result [wavrel::thd $times [twoTone $times] 1e5]
    list [dict get $result fundamental] [lindex [dict get $result harmonics] 0] \
        [dict get $result thd_dbc] [llength [dict get $result harmonics]]
} -match within -result {{0.3 1e-4} {0.05 1e-4} {-15.563 0.02} {8 0}}

test thd-1.2 {floor of a pure tone at 200 points per period} -body {
    global pi
    set times {}
    set t 0.0
    for {set k 0} {$t <= 1e-4} {incr k} {
        lappend times $t
        set t [expr {$t + 5e-8 * (1.0 + 0.5 * sin(1.7 * $k))}]
    }
    set values [lmap t $times {expr {0.3 * sin(2.0 * $pi * 1e5 * $t)}}]
    expr {[dict get [wavrel::thd $times $values 1e5 9 8] thd_dbc] < -100.0}
} -result 1

test thd-1.3 {floor of a pure tone on an offset at 100 points per period} -body {
    global pi
    set times [jitteredTimes 9 100]
    set values [lmap t $times {expr {0.4 + 0.3 * sin(2.0 * $pi * 1e5 * $t)}}]
    expr {[dict get [wavrel::thd $times $values 1e5 9 8] thd_dbc] < -95.0}
} -result 1

# integrals

test integrate-1.1 {ramp with interpolated ends} -body {
    list [wavrel::integrate {0 1 2 3} {0 3 6 9}] [wavrel::integrate {0 1 2 3} {0 3 6 9} 0.5 2.5]
} -result {13.5 9.0}

test integrate-1.2 {range outside the data} -body {
    wavrel::integrate {0 1 2 3} {0 3 6 9} 0.5 3.5
} -returnCodes error -match glob -result {wavrel: integration range 0.5 to 3.5 is not inside the data*}

test noise-1.1 {white 10 nV/rtHz} -body {
    set freqs [logSweep 1e2 5 10]
    set density [lrepeat [llength $freqs] 10e-9]
    list [wavrel::rms_noise $freqs $density 1e3 1e6] [wavrel::rms_noise $freqs $density 1e3 2e3]
} -match within -result {{9.995e-6 1e-9} {316.2e-9 0.1e-9}}

test noise-1.2 {band outside the sweep} -body {
    set freqs [logSweep 1e3 2 10]
    wavrel::rms_noise $freqs [lrepeat [llength $freqs] 10e-9] 1e3 1e6
} -returnCodes error -match glob -result {wavrel: noise range * is not inside the data*}

# settling

test settle-1.1 {exponential step from t_from} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-8}]
        lappend times $t
        lappend values [expr {$t < 1e-6 ? 0.0 : 1.0 - exp(-($t - 1e-6) / 1e-6)}]
    }
    wavrel::settle_time $times $values 1.0 0.01 1e-6
} -match within -result {{4.6052e-6 2e-9}}

test settle-1.2 {last excursion counts} -body {
    wavrel::settle_time {0 1 2 3 4 5 6} {0 0.5 1.0 1.0 1.2 1.0 1.0} 1.0 0.05
} -result 4.75

test settle-1.3 {record ends outside the band} -body {
    wavrel::settle_time {0 1 2 3} {0 0.5 0.8 0.9} 1.0 0.05
} -returnCodes error -match glob -result {wavrel: never settles*}

# selection

test worst-1.1 {each sense, both orders} -body {
    list [wavrel::worst {5 9}] [wavrel::worst {9 5}] \
        [wavrel::worst {5 9} min] [wavrel::worst {9 5} min] \
        [wavrel::worst {-9 5} abs] [wavrel::worst {5 -9} abs] [wavrel::worst {7 7}]
} -result {1 0 0 1 0 1 0}

test best-1.1 {nearest code below the target} -body {
    set evaluations 0
    set result [wavrel::best_code trimModel 100e3 0 255]
    set codes [dict keys [dict get $result evaluated]]
    list [dict get $result code] [format %.4f [dict get $result error_pct]] \
        [expr {[llength $codes] == [llength [lsort -unique $codes]]}] \
        [expr {$evaluations == [llength $codes]}] [expr {$evaluations <= 12}]
} -result {77 -0.0601 1 1 1}

test best-1.2 {nearest code above the target} -body {
    set result [wavrel::best_code trimModel 100.2e3 0 255]
    list [dict get $result code] [format %.4f [dict get $result error_pct]]
} -result {76 0.0409}

test best-1.3 {target beyond the range gives the end code} -body {
    list [dict get [wavrel::best_code trimModel 200e3 0 255] code] \
        [dict get [wavrel::best_code trimModel 10e3 0 255] code]
} -result {0 255}

test best-1.4 {neighbour kept when the search lands beside a mismatch} -body {
    # code 41 reads above code 40, so the search stops at 40 and 41 wins as its neighbour
    set table [dict create]
    for {set code 0} {$code < 64} {incr code} {
        dict set table $code [expr {120e3 - 500.0 * $code}]
    }
    dict set table 39 100.49e3
    dict set table 40 99.59e3
    dict set table 41 99.79e3
    dict get [wavrel::best_code [list dict get $table] 100e3 0 63] code
} -result 41

test best-1.5 {evaluate failing} -body {
    wavrel::best_code {error "no convergence"} 100e3 0 255
} -returnCodes error -match glob -result {wavrel: evaluate failed at code 127: no convergence}

test best-1.6 {evaluate returning a non-number} -body {
    wavrel::best_code {apply {code {return "timestep too small"}}} 100e3 0 255
} -returnCodes error -match glob -result {wavrel: evaluate returned*not a frequency}

test step-1.1 {largest step, both orders and unsorted codes} -body {
    list [wavrel::largest_step {0 1 2 3} {100 99 95 94.5}] \
        [wavrel::largest_step {0 1 2 3} {100 96 95 94.5}] \
        [dict get [wavrel::largest_step {3 1 0 2} {94.5 99 100 95}] code]
} -match glob -result {{step_pct 4.040404040404* code 1} {step_pct 4.0 code 0} 1}

test hold-1.1 {span of a held code, the hot side crossing first} -body {
    wavrel::hold_span {-40 27 85} {-13.5 0.13 14.0} 27 1.5
} -match within -result {{5.7289 1e-4}}

test hold-1.2 {span, both sides crossing first in turn} -body {
    list [wavrel::hold_span {-40 27 85} {-20.0 0.0 10.0} 27 1.5] \
        [wavrel::hold_span {-40 27 85} {-10.0 0.0 20.0} 27 1.5] \
        [wavrel::hold_span {-40 27 85} {10.0 0.0 -20.0} 27 1.5]
} -match within -result {{5.025 1e-9} {4.35 1e-9} {4.35 1e-9}}

test hold-1.3 {span from either end of the range} -body {
    list [wavrel::hold_span {-40 27 85} {0.0 20.0 40.0} -40 1.5] \
        [wavrel::hold_span {-40 27 85} {-40.0 -20.0 0.0} 85 1.5]
} -match within -result {{5.025 1e-9} {4.35 1e-9}}

test hold-1.4 {span between measured temperatures, no crossing, already outside} -body {
    list [wavrel::hold_span {-40 27 85} {-2.0 1.0 3.0} 0 1.5] \
        [wavrel::hold_span {-40 27 85} {-1.0 0.0 1.0} 27 1.5] \
        [wavrel::hold_span {-40 27 85} {2.0 2.0 2.0} 27 1.5]
} -match within -result {{28.8333 1e-4} {67.0 1e-9} {0.0 0}}

test hold-1.5 {garbled or missing input} -body {
    set results {}
    foreach arguments {
        {{-40 27 85} {-13.5 0.1} 27 1.5}
        {{-40 85 27} {-13.5 14.0 0.1} 27 1.5}
        {{-40 27 85} {-13.5 abc 14.0} 27 1.5}
        {{-40 27 85} {-13.5 0.1 14.0} 100 1.5}
        {{-40 27 85} {-13.5 0.1 14.0} 27 0}
        {{} {} 27 1.5}
    } {
        lappend results [catch {wavrel::hold_span {*}$arguments} message] [string match "wavrel: *" $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

cleanupTests
