package require Tcl 8.6
package provide wavrel_measure 1.0

namespace eval wavrel {
    namespace export read_wrdata column scale db phase_deg peak bandwidth \
        crossings crossings_log edges oscillation regular_periods loop_margin double_injection \
        lockin thd integrate rms_noise settle_time worst best_code largest_step hold_span

    variable pi [expr {acos(-1.0)}]

    # plain decimal only, because expr reads 010 as octal and scan stops at 0x
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# checks shared by every procedure

proc wavrel::Fail {message} {
    return -code error -errorcode {WAVREL} "wavrel: $message"
}

proc wavrel::IsFinite {value} {
    expr {[string is double -strict $value] && $value < Inf && $value > -Inf}
}

proc wavrel::Numbers {what values {least 1}} {
    if {[catch {llength $values} count]} {
        Fail "$what is not a list"
    }
    set index 0
    foreach value $values {
        if {![IsFinite $value]} {
            Fail "$what has a value that is not a finite number at index $index ([list $value])"
        }
        incr index
    }
    if {$count < $least} {
        Fail "$what has $count points, at least $least are needed"
    }
    return $count
}

proc wavrel::SameLength {what args} {
    set count [llength [lindex $args 0]]
    foreach values [lrange $args 1 end] {
        if {[llength $values] != $count} {
            Fail "$what lists differ in length ($count and [llength $values])"
        }
    }
    return $count
}

proc wavrel::Increasing {what values} {
    set previous [lindex $values 0]
    set index 1
    foreach value [lrange $values 1 end] {
        if {$value <= $previous} {
            Fail "$what is not increasing at index $index ($previous then $value)"
        }
        set previous $value
        incr index
    }
}

proc wavrel::Positive {what values} {
    set index 0
    foreach value $values {
        if {$value <= 0} {
            Fail "$what must be positive, index $index is $value"
        }
        incr index
    }
}

proc wavrel::Scalar {what value} {
    if {![IsFinite $value]} {
        Fail "$what is not a finite number ([list $value])"
    }
    return [expr {double($value)}]
}

proc wavrel::Interp {x0 x1 y0 y1 x} {
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

proc wavrel::Log10List {values} {
    lmap value $values {expr {log10($value)}}
}

# wrdata files

proc wavrel::read_wrdata {path} {
    variable number

    if {![file isfile $path]} {
        Fail "no such file: $path"
    }
    if {[catch {open $path r} channel]} {
        Fail "cannot open $path: $channel"
    }
    set text [read $channel]
    close $channel

    # header
    set lines [split $text \n]
    set lineNumber 0
    set names {}
    foreach line $lines {
        incr lineNumber
        set names [regexp -all -inline {\S+} $line]
        if {[llength $names]} break
    }
    if {![llength $names]} {
        Fail "$path is empty"
    }
    if {[regexp "^$number\$" [lindex $names 0]]} {
        Fail "$path line $lineNumber: numbers where the header of names should be (wr_vecnames not set?)"
    }
    CheckHeader $path $names
    set width [llength $names]

    # rows
    # cheap checks run on every row and on the whole body. the strict pattern
    # per field is five times slower on long transient files, so it only runs
    # to name a fault.
    set format "[string repeat %g $width] %n"
    set bodyLines [lrange $lines $lineNumber end]
    set rows {}
    foreach line $bodyLines {
        incr lineNumber
        if {[string is space $line]} continue
        set values [scan $line $format]
        if {[lindex $values end] != [string length $line]} {
            RowFault $path $lineNumber $line $width [expr {![llength $rows]}]
        }
        lappend rows [lrange $values 0 end-1]
    }

    # scan takes inf and splits 1.2.3, which these catch
    set body [join $bodyLines \n]
    if {[regexp {[^-+.0-9eE\s]} $body] || [llength $body] != $width * [llength $rows]} {
        set lineNumber [expr {$lineNumber - [llength $bodyLines]}]
        set first 1
        foreach line $bodyLines {
            incr lineNumber
            if {[string is space $line]} continue
            if {[llength [regexp -all -inline {\S+} $line]] != $width || ![StrictRow $line]} {
                RowFault $path $lineNumber $line $width $first
            }
            set first 0
        }
        Fail "$path: unreadable data"
    }
    if {[llength $rows] < 2} {
        Fail "$path has [llength $rows] data rows, at least 2 are needed"
    }

    set columns {}
    for {set column 0} {$column < $width} {incr column} {
        lappend columns [lmap row $rows {lindex $row $column}]
    }
    set index 0
    foreach column $columns {
        incr index
        if {[lsearch -exact -real $column Inf] >= 0 || [lsearch -exact -real $column -Inf] >= 0} {
            Fail "$path column $index ([lindex $names $index-1]): value out of range (inf)"
        }
    }
    if {[catch {Increasing "scale ([lindex $names 0])" [lindex $columns 0]} message]} {
        Fail "$path: [string range $message 8 end]"
    }
    return [dict create names $names columns $columns]
}

proc wavrel::CheckHeader {path names} {
    variable number

    set index 0
    foreach name $names {
        if {[regexp "^$number\$" $name]} {
            Fail "$path header: column [expr {$index + 1}] is a number ($name), not a name"
        }
        incr index
    }

    # a complex vector fills two neighbouring columns under one name
    set seen {}
    set previous ""
    set run 0
    foreach name $names {
        if {$name eq $previous} {
            incr run
            if {$run > 2} {
                Fail "$path header: $name repeated more than twice"
            }
            continue
        }
        if {[dict exists $seen $name]} {
            Fail "$path header: $name appears in columns that are not neighbours"
        }
        dict set seen $name 1
        set previous $name
        set run 1
    }
    if {[lindex $names 0] eq [lindex $names 1]} {
        Fail "$path header: the scale [lindex $names 0] cannot be complex"
    }
}

proc wavrel::StrictRow {line} {
    variable number
    foreach field [regexp -all -inline {\S+} $line] {
        if {![regexp "^$number\$" $field]} {
            return 0
        }
    }
    return 1
}

proc wavrel::RowFault {path lineNumber line width first} {
    variable number

    set fields [regexp -all -inline {\S+} $line]
    set count [llength $fields]
    set column 0
    foreach field $fields {
        incr column
        if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $field]} {
            Fail "$path line $lineNumber column $column: $field is not a finite number (nan or inf)"
        }
        if {![regexp "^$number\$" $field]} {
            Fail "$path line $lineNumber column $column: non-numeric field [list $field]"
        }
    }
    if {$count < $width && !$first} {
        Fail "$path line $lineNumber: $count fields where the header has $width (truncated row)"
    }
    if {$count != $width} {
        Fail "$path line $lineNumber: $count fields where the header has $width (row does not match header)"
    }
    Fail "$path line $lineNumber: unreadable row"
}

proc wavrel::column {data name {part re}} {
    set names [dict get $data names]
    set indices [lsearch -all -exact $names $name]
    if {![llength $indices]} {
        Fail "no vector named $name (have: [lsort -unique $names])"
    }
    set first [lindex [dict get $data columns] [lindex $indices 0]]
    set complex [expr {[llength $indices] == 2}]
    switch -- $part {
        re {
            return $first
        }
        im {
            if {!$complex} {
                Fail "$name is real, it has no imaginary part"
            }
            return [lindex [dict get $data columns] [lindex $indices 1]]
        }
        mag {
            if {!$complex} {
                return [lmap value $first {expr {abs(double($value))}}]
            }
            set second [lindex [dict get $data columns] [lindex $indices 1]]
            return [lmap re $first im $second {expr {hypot($re, $im)}}]
        }
        default {
            Fail "unknown part $part of $name (re, im or mag)"
        }
    }
}

proc wavrel::scale {data} {
    lindex [dict get $data columns] 0
}

# magnitude and phase

proc wavrel::db {values} {
    Numbers values $values
    set index 0
    lmap value $values {
        if {$value <= 0} {
            Fail "db of a value that is not positive at index $index ($value)"
        }
        incr index
        expr {20.0 * log10($value)}
    }
}

proc wavrel::phase_deg {re im} {
    variable pi
    Numbers "real part" $re
    Numbers "imaginary part" $im
    SameLength "real and imaginary" $re $im

    set result {}
    set index 0
    foreach x $re y $im {
        if {$x == 0 && $y == 0} {
            Fail "phase of zero at index $index"
        }
        set raw [expr {atan2($y, $x) * 180.0 / $pi}]
        if {$index == 0} {
            # atan2 gives -180 for a negative real with a -0.0 imaginary part
            if {$raw <= -180.0} {
                set raw 180.0
            }
            set phase $raw
        } else {
            set step [expr {$raw - $last}]
            set step [expr {$step - 360.0 * ceil(($step - 180.0) / 360.0)}]
            set phase [expr {$phase + $step}]
        }
        set last $raw
        lappend result $phase
        incr index
    }
    return $result
}

# resonance

proc wavrel::peak {freqs mags} {
    set count [Numbers frequencies $freqs 3]
    Numbers magnitudes $mags
    SameLength "frequency and magnitude" $freqs $mags
    Positive frequencies $freqs
    Positive magnitudes $mags
    Increasing frequencies $freqs

    set top 0
    set index 0
    foreach mag $mags {
        if {$mag > [lindex $mags $top]} {
            set top $index
        }
        incr index
    }
    if {$top == 0 || $top == $count - 1} {
        set edge [expr {$top == 0 ? "first" : "last"}]
        Fail "largest magnitude is at the $edge point of the sweep ([lindex $freqs $top] Hz), the peak is outside it"
    }

    # parabola through the top three points in log frequency and 1/|H|^2
    # a parabola in dB is off by 0.35% in f0 for Q = 10 at 40 points per decade,
    # whereas 1/|H|^2 of a second-order resonance is close to a parabola in log f.
    set neighbours [list [expr {$top - 1}] $top [expr {$top + 1}]]
    lassign [lmap i $neighbours {expr {log10([lindex $freqs $i])}}] x1 x2 x3
    lassign [lmap i $neighbours {expr {1.0 / [lindex $mags $i] ** 2}}] y1 y2 y3
    set h1 [expr {$x1 - $x2}]
    set h3 [expr {$x3 - $x2}]
    set slope1 [expr {($y1 - $y2) / $h1}]
    set slope3 [expr {($y3 - $y2) / $h3}]
    set a [expr {($slope1 - $slope3) / ($h1 - $h3)}]
    set b [expr {$slope1 - $a * $h1}]
    set offset [expr {-$b / (2.0 * $a)}]
    set least [expr {$y2 - $b * $b / (4.0 * $a)}]
    if {$least <= 0} {
        Fail "peak near [lindex $freqs $top] Hz is too sharp for the sweep step to refine"
    }

    dict create freq [expr {10.0 ** ($x2 + $offset)}] \
        mag [expr {1.0 / sqrt($least)}] index $top
}

proc wavrel::bandwidth {freqs mags} {
    set found [peak $freqs $mags]
    set f0 [dict get $found freq]
    set peakMag [dict get $found mag]
    set top [dict get $found index]
    set last [expr {[llength $freqs] - 1}]

    # interpolate in detuning f/f0 - f0/f against the signed sqrt((peak/|H|)^2 - 1),
    # which is a straight line of slope Q for a second-order bandpass. linear dB
    # against log f misses Q by up to 6% at 40 points per decade.
    set detunings [lmap f $freqs {expr {$f / $f0 - $f0 / $f}}]
    set excess [lmap w $detunings mag $mags {
        expr {($w < 0 ? -1.0 : 1.0) * sqrt(max(($peakMag / $mag) ** 2 - 1.0, 0.0))}
    }]

    # lower -3 dB point
    set low ""
    for {set i $top} {$i > 0} {incr i -1} {
        set j [expr {$i - 1}]
        if {[lindex $excess $j] < -1.0} {
            set w [Interp [lindex $excess $j] [lindex $excess $i] \
                [lindex $detunings $j] [lindex $detunings $i] -1.0]
            set low [expr {$f0 * ($w + sqrt($w * $w + 4.0)) / 2.0}]
            break
        }
    }
    if {$low eq ""} {
        Fail "lower -3 dB point is below the sweep (starts at [lindex $freqs 0] Hz)"
    }

    # upper -3 dB point
    set high ""
    for {set i $top} {$i < $last} {incr i} {
        set j [expr {$i + 1}]
        if {[lindex $excess $j] > 1.0} {
            set w [Interp [lindex $excess $i] [lindex $excess $j] \
                [lindex $detunings $i] [lindex $detunings $j] 1.0]
            set high [expr {$f0 * ($w + sqrt($w * $w + 4.0)) / 2.0}]
            break
        }
    }
    if {$high eq ""} {
        Fail "upper -3 dB point is above the sweep (ends at [lindex $freqs end] Hz)"
    }

    dict create peak_freq $f0 peak_mag $peakMag low $low high $high \
        q [expr {$f0 / ($high - $low)}]
}

# level crossings

proc wavrel::Crossings {xs ys level positions} {
    set result {}
    set last [expr {[llength $xs] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set y0 [lindex $ys $i]
        set y1 [lindex $ys [expr {$i + 1}]]

        # a point exactly on the level counts as above it, so rise and fall alternate
        set above0 [expr {$y0 >= $level}]
        set above1 [expr {$y1 >= $level}]
        if {$above0 == $above1} continue

        set position [Interp $y0 $y1 [lindex $positions $i] [lindex $positions [expr {$i + 1}]] $level]
        lappend result [dict create x $position \
            direction [expr {$above1 ? "rise" : "fall"}] index $i]
    }
    return $result
}

proc wavrel::crossings {xs ys level} {
    Numbers x $xs 2
    Numbers y $ys
    SameLength "x and y" $xs $ys
    Increasing x $xs
    Crossings $xs $ys [Scalar level $level] $xs
}

proc wavrel::crossings_log {freqs ys level} {
    Numbers frequencies $freqs 2
    Numbers y $ys
    SameLength "frequency and y" $freqs $ys
    Positive frequencies $freqs
    Increasing frequencies $freqs
    set logs [Log10List $freqs]
    set result {}
    foreach crossing [Crossings $freqs $ys [Scalar level $level] $logs] {
        dict set crossing x [expr {10.0 ** [dict get $crossing x]}]
        lappend result $crossing
    }
    return $result
}

# edges and oscillation

proc wavrel::edges {times values level direction {t_from ""}} {
    CheckRecord $times $values
    set level [Scalar level $level]
    if {$direction ni {rise fall}} {
        Fail "unknown direction [list $direction] (rise or fall)"
    }
    if {$t_from ne ""} {
        set t_from [Scalar t_from $t_from]
        if {$t_from < [lindex $times 0] || $t_from >= [lindex $times end]} {
            Fail "t_from $t_from is not inside the record ([lindex $times 0] to [lindex $times end] s)"
        }
    }

    set result {}
    foreach crossing [Crossings $times $values $level $times] {
        set time [dict get $crossing x]
        if {[dict get $crossing direction] eq $direction && ($t_from eq "" || $time > $t_from)} {
            lappend result $time
        }
    }
    return $result
}

# rising edges, a whole number of periods and a positive tolerance; gives the count of edges
proc wavrel::EdgeArguments {edges periods tolerance} {
    set count [Numbers edges $edges 0]
    Increasing edges $edges
    if {![string is integer -strict $periods] || $periods < 1} {
        Fail "periods must be a whole number of at least 1, not [list $periods]"
    }
    set tolerance [Scalar tolerance $tolerance]
    if {$tolerance <= 0} {
        Fail "tolerance must be positive, not $tolerance"
    }
    return $count
}

proc wavrel::oscillation {edges {periods 16} {tolerance 0.02}} {
    set count [EdgeArguments $edges $periods $tolerance]
    if {$count < $periods + 1} {
        Fail "$count edges, at least [expr {$periods + 1}] are needed for a frequency over $periods periods"
    }
    set freq [expr {double($periods) / ([lindex $edges end] - [lindex $edges end-$periods])}]

    # first edge of the regular run that reaches the end
    set index [expr {$count - 1}]
    while {$index > 0} {
        set period [expr {[lindex $edges $index] - [lindex $edges $index-1]}]
        if {abs($period * $freq - 1.0) > $tolerance} {
            break
        }
        incr index -1
    }

    # fail rather than report the last edge as the build-up
    if {$index == $count - 1} {
        Fail "oscillation is not regular at the end, the last period ($period s) is more than\
            [expr {100.0 * $tolerance}]% off the mean of the last $periods ([expr {1.0 / $freq}] s)"
    }
    dict create freq $freq built [lindex $edges $index] index $index early $index count $count
}

# periods since the edges became regular, zero while too few or while the last one is off
proc wavrel::regular_periods {edges {periods 16} {tolerance 0.02}} {
    set count [EdgeArguments $edges $periods $tolerance]
    if {$count < $periods + 1} {
        return 0
    }
    set freq [expr {double($periods) / ([lindex $edges end] - [lindex $edges end-$periods])}]
    set last [expr {[lindex $edges end] - [lindex $edges end-1]}]
    if {abs($last * $freq - 1.0) > $tolerance} {
        return 0
    }
    set result [oscillation $edges $periods $tolerance]
    expr {$count - 1 - [dict get $result index]}
}

# loop gain

proc wavrel::loop_margin {freqs re im {f_low ""} {f_high ""}} {
    Numbers frequencies $freqs 2
    SameLength "frequency, real and imaginary" $freqs $re $im
    Positive frequencies $freqs
    Increasing frequencies $freqs
    set phases [phase_deg $re $im]
    set mags [lmap x $re y $im {expr {hypot($x, $y)}}]
    set gains [db $mags]
    set logs [Log10List $freqs]

    # unity crossings
    set crossings {}
    foreach crossing [Crossings $freqs $gains 0.0 $logs] {
        set i [dict get $crossing index]
        set j [expr {$i + 1}]
        set x [dict get $crossing x]
        set phase [Interp [lindex $logs $i] [lindex $logs $j] \
            [lindex $phases $i] [lindex $phases $j] $x]
        lappend crossings [dict create freq [expr {10.0 ** $x}] \
            phase_deg $phase margin_deg [expr {180.0 + $phase}] \
            direction [dict get $crossing direction]]
    }
    if {![llength $crossings]} {
        set lowest [tcl::mathfunc::min {*}$mags]
        set highest [tcl::mathfunc::max {*}$mags]
        Fail "loop gain never crosses unity (|T| from $lowest to $highest)"
    }
    set highestCrossing [lindex $crossings end]

    # least gain in the band
    set start [lindex $freqs 0]
    set stop [lindex $freqs end]
    set tolerance [expr {1e-9 * $stop}]
    if {$f_low eq ""} {
        set f_low $start
    }
    if {$f_high eq ""} {
        set f_high $stop
    }
    set f_low [Scalar f_low $f_low]
    set f_high [Scalar f_high $f_high]
    if {$f_low >= $f_high} {
        Fail "empty band for the least gain ($f_low to $f_high Hz)"
    }
    if {$f_low < $start - $tolerance || $f_high > $stop + $tolerance} {
        Fail "band $f_low to $f_high Hz is not inside the sweep ($start to $stop Hz)"
    }
    set f_low [expr {max($f_low, $start)}]
    set f_high [expr {min($f_high, $stop)}]
    set band [Clip $logs $gains [expr {log10($f_low)}] [expr {log10($f_high)}]]
    set least ""
    foreach {x gain} $band {
        if {$least eq "" || $gain < $least} {
            set least $gain
            set leastAt $x
        }
    }

    dict create crossings $crossings \
        pm_deg [dict get $highestCrossing margin_deg] \
        ugf [dict get $highestCrossing freq] \
        min_gain [expr {10.0 ** ($least / 20.0)}] \
        min_gain_freq [expr {10.0 ** $leastAt}]
}

# middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2) at every point
proc wavrel::double_injection {tv_re tv_im ti_re ti_im} {
    Numbers "Tv real part" $tv_re
    Numbers "Tv imaginary part" $tv_im
    Numbers "Ti real part" $ti_re
    Numbers "Ti imaginary part" $ti_im
    SameLength "Tv and Ti" $tv_re $tv_im $ti_re $ti_im

    set re {}
    set im {}
    set index 0
    foreach a $tv_re b $tv_im c $ti_re d $ti_im {
        set bottomRe [expr {$a + $c + 2.0}]
        set bottomIm [expr {$b + $d}]
        if {$bottomRe == 0 && $bottomIm == 0} {
            Fail "Tv + Ti + 2 is zero at index $index, the loop gain is undefined there"
        }
        if {[catch {
            Divide [expr {$a * $c - $b * $d - 1.0}] [expr {$a * $d + $b * $c}] $bottomRe $bottomIm
        } ratio] || ![IsFinite [lindex $ratio 0]] || ![IsFinite [lindex $ratio 1]]} {
            Fail "loop gain overflows at index $index (Tv [list $a $b], Ti [list $c $d])"
        }
        lappend re [lindex $ratio 0]
        lappend im [lindex $ratio 1]
        incr index
    }
    list $re $im
}

# complex division scaled by the larger part of the denominator, so that a
# very large or very small denominator does not overflow or vanish when squared
proc wavrel::Divide {topRe topIm bottomRe bottomIm} {
    if {abs($bottomRe) >= abs($bottomIm)} {
        set ratio [expr {$bottomIm / $bottomRe}]
        set scale [expr {$bottomRe + $bottomIm * $ratio}]
        list [expr {($topRe + $topIm * $ratio) / $scale}] [expr {($topIm - $topRe * $ratio) / $scale}]
    } else {
        set ratio [expr {$bottomRe / $bottomIm}]
        set scale [expr {$bottomRe * $ratio + $bottomIm}]
        list [expr {($topRe * $ratio + $topIm) / $scale}] [expr {($topIm * $ratio - $topRe) / $scale}]
    }
}

# the points of xs, ys inside [x1, x2] with both ends interpolated, as a flat x y list
proc wavrel::Clip {xs ys x1 x2} {
    set last [expr {[llength $xs] - 1}]
    set i 0
    while {$i < $last - 1 && [lindex $xs [expr {$i + 1}]] <= $x1} {
        incr i
    }
    set result [list $x1 [Interp [lindex $xs $i] [lindex $xs [expr {$i + 1}]] \
        [lindex $ys $i] [lindex $ys [expr {$i + 1}]] $x1]]
    incr i
    while {$i < $last && [lindex $xs $i] < $x2} {
        lappend result [lindex $xs $i] [lindex $ys $i]
        incr i
    }
    set i [expr {max($i - 1, 0)}]
    while {$i < $last - 1 && [lindex $xs [expr {$i + 1}]] < $x2} {
        incr i
    }
    lappend result $x2 [Interp [lindex $xs $i] [lindex $xs [expr {$i + 1}]] \
        [lindex $ys $i] [lindex $ys [expr {$i + 1}]] $x2]
    return $result
}

# range checks shared by the integrals, with float slack at the ends
proc wavrel::Range {what xs x1 x2} {
    set start [lindex $xs 0]
    set stop [lindex $xs end]
    if {$x1 eq ""} {
        set x1 $start
    }
    if {$x2 eq ""} {
        set x2 $stop
    }
    set x1 [Scalar "$what start" $x1]
    set x2 [Scalar "$what end" $x2]
    set slack [expr {1e-9 * ($stop - $start)}]
    if {$x1 >= $x2} {
        Fail "$what range $x1 to $x2 is empty"
    }
    if {$x1 < $start - $slack || $x2 > $stop + $slack} {
        Fail "$what range $x1 to $x2 is not inside the data ($start to $stop)"
    }
    list [expr {max($x1, $start)}] [expr {min($x2, $stop)}]
}

# sinusoid fits

proc wavrel::Window {times freq t_start cycles} {
    set first [lindex $times 0]
    set last [lindex $times end]
    set period [expr {1.0 / $freq}]
    set slack [expr {1e-9 * ($last - $first)}]

    if {$t_start eq ""} {
        if {$cycles ne ""} {
            set count [Cycles $cycles]
        } else {
            set count [expr {int(floor(($last - $first) / $period + 1e-9))}]
        }
        set begin [expr {$last - $count * $period}]
    } else {
        set begin [Scalar t_start $t_start]
        if {$cycles ne ""} {
            set count [Cycles $cycles]
        } else {
            set count [expr {int(floor(($last - $begin) / $period + 1e-9))}]
        }
    }
    if {$count < 1} {
        Fail "a window of one cycle at $freq Hz ($period s) does not fit in the record ($first to $last s)"
    }
    set end [expr {$begin + $count * $period}]
    if {$begin < $first - $slack || $end > $last + $slack} {
        Fail "window of $count cycles at $freq Hz ($begin to $end s) is longer than the record ($first to $last s)"
    }
    list [expr {max($begin, $first)}] [expr {min($end, $last)}]
}

proc wavrel::Cycles {cycles} {
    if {![string is integer -strict $cycles] || $cycles < 1} {
        Fail "cycles must be a whole number of at least 1, not [list $cycles]"
    }
    return $cycles
}

# integral of u exp(j phi u) for u from 0 to 1, as {re im}
proc wavrel::EndWeight {phi} {
    # use the series below phi = 0.1, where the closed form loses digits as 1/phi^2
    # to cancellation and returns zero for the shortest steps
    if {abs($phi) < 0.1} {
        set square [expr {$phi * $phi}]
        set re [expr {0.5 - $square * (1.0 / 8.0 - $square * (1.0 / 144.0
            - $square * (1.0 / 5760.0 - $square / 403200.0)))}]
        set im [expr {$phi * (1.0 / 3.0 - $square * (1.0 / 30.0 - $square * (1.0 / 840.0
            - $square * (1.0 / 45360.0 - $square / 3991680.0))))}]
        return [list $re $im]
    }
    set c [expr {cos($phi)}]
    set s [expr {sin($phi)}]
    set square [expr {$phi * $phi}]
    list [expr {($c + $phi * $s - 1.0) / $square}] [expr {($s - $phi * $c) / $square}]
}

# windowed points against cos and sin, phase referred to cos(2 pi f t)
# each step is a straight line integrated exactly against cos and sin. the lines
# still carry harmonics of their own when the step size follows the signal. with
# the step swinging 50% at twice the tone, a pure tone reads -76 dBc at 100 points
# per period and -88 dBc at 200, so THD benches must keep the maximum step small.
proc wavrel::Project {points freq} {
    variable pi
    set omega [expr {2.0 * $pi * $freq}]
    set sumCos 0.0
    set sumSin 0.0
    set sumMean 0.0
    set cosCos 0.0
    set cosSin 0.0
    set sinSin 0.0
    set previous {}
    foreach {t v} $points {
        set c [expr {cos($omega * $t)}]
        set s [expr {sin($omega * $t)}]
        if {[llength $previous]} {
            lassign $previous t0 v0 c0 s0
            set dt [expr {$t - $t0}]
            lassign [EndWeight [expr {$omega * $dt}]] re im
            set sumCos [expr {$sumCos + $dt * ($re * ($v * $c0 + $v0 * $c) + $im * ($v0 * $s - $v * $s0))}]
            set sumSin [expr {$sumSin + $dt * ($re * ($v * $s0 + $v0 * $s) + $im * ($v * $c0 - $v0 * $c))}]
            set sumMean [expr {$sumMean + 0.5 * $dt * ($v0 + $v)}]

            # same sums for the straight-line cos and sin themselves
            set turn [expr {$im * ($c0 * $s - $c * $s0)}]
            set cosCos [expr {$cosCos + $dt * (2.0 * $re * $c0 * $c + $turn)}]
            set cosSin [expr {$cosSin + $dt * $re * ($c * $s0 + $c0 * $s)}]
            set sinSin [expr {$sinSin + $dt * (2.0 * $re * $s0 * $s + $turn)}]
        }
        set previous [list $t $v $c $s]
    }
    set span [expr {[lindex $points end-1] - [lindex $points 0]}]

    # straight lines cut a tone by about (w dt)^2/12, which reads 0.05% low at 100
    # points per period, so solve for the tone whose straight lines give the same
    # sums. a record whose lines pass under a tenth of the tone cannot resolve it.
    set determinant [expr {$cosCos * $sinSin - $cosSin * $cosSin}]
    if {$determinant < 0.01 * (0.5 * $span) ** 2} {
        Fail "too few points per period to measure a tone at $freq Hz"
    }
    set inPhase [expr {($sinSin * $sumCos - $cosSin * $sumSin) / $determinant}]
    set quadrature [expr {($cosCos * $sumSin - $cosSin * $sumCos) / $determinant}]
    dict create amp [expr {hypot($inPhase, $quadrature)}] \
        phase_deg [expr {atan2(-$quadrature, $inPhase) * 180.0 / $pi}] \
        mean [expr {$sumMean / $span}]
}

proc wavrel::CheckRecord {times values} {
    Numbers times $times 2
    Numbers values $values
    SameLength "time and value" $times $values
    Increasing times $times
}

proc wavrel::lockin {times values freq {t_start ""} {cycles ""}} {
    CheckRecord $times $values
    set freq [Scalar frequency $freq]
    if {$freq <= 0} {
        Fail "frequency must be positive, not $freq"
    }
    lassign [Window $times $freq $t_start $cycles] begin end
    Project [Clip $times $values $begin $end] $freq
}

proc wavrel::thd {times values freq {harmonics 9} {cycles ""}} {
    CheckRecord $times $values
    set freq [Scalar frequency $freq]
    if {$freq <= 0} {
        Fail "frequency must be positive, not $freq"
    }
    if {![string is integer -strict $harmonics] || $harmonics < 2} {
        Fail "harmonics must be a whole number of at least 2, not [list $harmonics]"
    }
    lassign [Window $times $freq "" $cycles] begin end
    set points [Clip $times $values $begin $end]

    set fundamental [dict get [Project $points $freq] amp]
    if {$fundamental <= 0} {
        Fail "no fundamental at $freq Hz"
    }
    set amplitudes {}
    set power 0.0
    for {set k 2} {$k <= $harmonics} {incr k} {
        set amplitude [dict get [Project $points [expr {$k * $freq}]] amp]
        lappend amplitudes $amplitude
        set power [expr {$power + $amplitude * $amplitude}]
    }
    if {$power <= 0} {
        Fail "no harmonic content, distortion is below the numerical floor"
    }
    dict create thd_dbc [expr {20.0 * log10(sqrt($power) / $fundamental)}] \
        fundamental $fundamental harmonics $amplitudes
}

# integrals

proc wavrel::Trapezoid {points} {
    set sum 0.0
    set previous {}
    foreach {x y} $points {
        if {[llength $previous]} {
            lassign $previous x0 y0
            set sum [expr {$sum + 0.5 * ($x - $x0) * ($y0 + $y)}]
        }
        set previous [list $x $y]
    }
    return $sum
}

proc wavrel::integrate {xs ys {x1 ""} {x2 ""}} {
    Numbers x $xs 2
    Numbers y $ys
    SameLength "x and y" $xs $ys
    Increasing x $xs
    lassign [Range integration $xs $x1 $x2] x1 x2
    Trapezoid [Clip $xs $ys $x1 $x2]
}

proc wavrel::rms_noise {freqs density_v_per_rthz f1 f2} {
    Numbers frequencies $freqs 2
    Numbers density $density_v_per_rthz
    SameLength "frequency and density" $freqs $density_v_per_rthz
    Increasing frequencies $freqs
    lassign [Range noise $freqs $f1 $f2] f1 f2
    set power [lmap density $density_v_per_rthz {expr {$density * $density}}]
    expr {sqrt([Trapezoid [Clip $freqs $power $f1 $f2]])}
}

# settling

proc wavrel::settle_time {times values final tolerance {t_from ""}} {
    CheckRecord $times $values
    set final [Scalar final $final]
    set tolerance [Scalar tolerance $tolerance]
    if {$tolerance <= 0} {
        Fail "tolerance must be positive, not $tolerance"
    }
    if {$t_from eq ""} {
        set t_from [lindex $times 0]
    }
    set t_from [Scalar t_from $t_from]
    if {$t_from < [lindex $times 0] || $t_from >= [lindex $times end]} {
        Fail "t_from $t_from is not inside the record ([lindex $times 0] to [lindex $times end] s)"
    }
    if {abs([lindex $values end] - $final) > $tolerance} {
        Fail "never settles, the last point ([lindex $values end] at [lindex $times end] s) is outside $final +/- $tolerance"
    }

    # last excursion, scanned back from the end
    set points [Clip $times $values $t_from [lindex $times end]]
    set count [expr {[llength $points] / 2}]
    for {set i [expr {$count - 2}]} {$i >= 0} {incr i -1} {
        set value [lindex $points [expr {2 * $i + 1}]]
        if {abs($value - $final) > $tolerance} {
            set edge [expr {$value > $final ? $final + $tolerance : $final - $tolerance}]
            set time [Interp $value [lindex $points [expr {2 * $i + 3}]] \
                [lindex $points [expr {2 * $i}]] [lindex $points [expr {2 * $i + 2}]] $edge]
            return [expr {$time - $t_from}]
        }
    }

    # inside the band from t_from onwards
    return 0.0
}

# selection

proc wavrel::worst {values {sense max}} {
    Numbers values $values
    if {$sense ni {max min abs}} {
        Fail "unknown sense $sense (max, min or abs)"
    }
    set best 0
    set bestValue ""
    set index 0
    foreach value $values {
        set key [switch -- $sense {
            max {expr {$value}}
            min {expr {-$value}}
            abs {expr {abs($value)}}
        }]
        if {$bestValue eq "" || $key > $bestValue} {
            set best $index
            set bestValue $key
        }
        incr index
    }
    return $best
}

proc wavrel::best_code {evaluate target lo hi} {
    set target [Scalar target $target]
    if {$target <= 0} {
        Fail "target frequency must be positive, not $target"
    }
    foreach bound [list $lo $hi] {
        if {![string is integer -strict $bound]} {
            Fail "code bounds must be integers, not [list $bound]"
        }
    }
    if {$lo > $hi} {
        Fail "empty code range $lo to $hi"
    }

    set cache [dict create]
    set order {}
    set measure {code {
        upvar 1 cache cache order order evaluate evaluate
        if {[dict exists $cache $code]} {
            return [dict get $cache $code]
        }
        if {[catch {uplevel 2 [linsert $evaluate end $code]} freq]} {
            ::wavrel::Fail "evaluate failed at code $code: $freq"
        }
        if {![::wavrel::IsFinite $freq]} {
            ::wavrel::Fail "evaluate returned [list $freq] at code $code, not a frequency"
        }
        dict set cache $code $freq
        lappend order $code $freq
        return $freq
    }}

    # first code at or below the target, since frequency falls as the code rises
    set left $lo
    set right $hi
    while {$left < $right} {
        set middle [expr {($left + $right) / 2}]
        if {[apply $measure $middle] > $target} {
            set left [expr {$middle + 1}]
        } else {
            set right $middle
        }
    }

    # nearest of the two codes around the target, then its neighbours
    set best $left
    set bestError [expr {abs([apply $measure $left] - $target)}]
    if {$left > $lo} {
        set below [expr {$left - 1}]
        set distance [expr {abs([apply $measure $below] - $target)}]
        if {$distance < $bestError} {
            set best $below
            set bestError $distance
        }
    }
    set centre $best
    foreach candidate [list [expr {$centre - 1}] [expr {$centre + 1}]] {
        if {$candidate < $lo || $candidate > $hi} continue
        set distance [expr {abs([apply $measure $candidate] - $target)}]
        if {$distance < $bestError} {
            set best $candidate
            set bestError $distance
        }
    }

    set freq [dict get $cache $best]
    dict create code $best freq $freq \
        error_pct [expr {100.0 * ($freq - $target) / $target}] evaluated $order
}

proc wavrel::largest_step {codes freqs} {
    Numbers codes $codes 2
    Numbers frequencies $freqs
    SameLength "code and frequency" $codes $freqs
    foreach code $codes {
        if {![string is integer -strict $code]} {
            Fail "codes must be integers, not [list $code]"
        }
    }

    set order [lsort -integer -indices $codes]
    set largest ""
    set previousCode ""
    foreach index $order {
        set code [lindex $codes $index]
        set freq [lindex $freqs $index]
        if {$code == $previousCode} {
            Fail "code $code appears twice"
        }
        if {$previousCode ne "" && $code == $previousCode + 1} {
            if {$previousFreq == 0} {
                Fail "frequency is zero at code $previousCode"
            }
            set step [expr {100.0 * abs($freq - $previousFreq) / abs($previousFreq)}]
            if {$largest eq "" || $step > $largest} {
                set largest $step
                set largestCode $previousCode
            }
        }
        set previousCode $code
        set previousFreq $freq
    }
    if {$largest eq ""} {
        Fail "no two neighbouring codes in the sweep"
    }
    dict create step_pct $largest code $largestCode
}

# widest change from a calibration temperature over which a held code keeps its error within
# the limit, on straight lines between the measured temperatures. with no crossing inside the
# measured range the span reaches its far end
proc wavrel::hold_span {temps errors from limit} {
    set count [Numbers temperatures $temps 2]
    Numbers errors $errors
    SameLength "temperature and error" $temps $errors
    Increasing temperatures $temps
    set from [Scalar "calibration temperature" $from]
    set limit [Scalar limit $limit]
    if {$limit <= 0} {
        Fail "limit must be positive, not $limit"
    }
    set first [lindex $temps 0]
    set last [lindex $temps end]
    if {$from < $first || $from > $last} {
        Fail "calibration temperature $from is outside the measured $first to $last"
    }

    # error at the calibration temperature
    for {set i 0} {$i < $count - 2 && [lindex $temps [expr {$i + 1}]] < $from} {incr i} {}
    set start [Interp [lindex $temps $i] [lindex $temps [expr {$i + 1}]] \
        [lindex $errors $i] [lindex $errors [expr {$i + 1}]] $from]
    if {abs($start) > $limit} {
        return 0.0
    }

    # nearest crossing of either bound
    set span [expr {max($from - $first, $last - $from)}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set t1 [lindex $temps $i]
        set t2 [lindex $temps [expr {$i + 1}]]
        set e1 [lindex $errors $i]
        set e2 [lindex $errors [expr {$i + 1}]]
        foreach bound [list $limit [expr {-$limit}]] {
            if {$e1 == $e2 || ($e1 - $bound) * ($e2 - $bound) > 0} continue
            set crossing [Interp $e1 $e2 $t1 $t2 $bound]
            set span [expr {min($span, abs($crossing - $from))}]
        }
    }
    return $span
}
