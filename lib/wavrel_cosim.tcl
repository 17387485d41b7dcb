package require Tcl 8.6
package require wavrel_bench
package require wavrel_model
package provide wavrel_cosim 1.0

namespace eval wavrel::cosim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable clock 8e6
    variable outputs {trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 osc_en busy done fail}
    variable built {}

    # supply ramp of the transistor runs, then reset and start times shared by both circuits
    variable ramp 10e-6
    variable release 50e-6
    variable start 60e-6
    variable pulse 1e-6
    variable restart 5e-6

    namespace export calibrate read_vcd summary
}

# the logic in one input and one output vector, since d_cosim maps pins to ports by position
proc wavrel::cosim::Wrapper {} {
    return [join {
        "`timescale 1ns/1ps"
        ""
        "module wavrel_cal_cosim (input wire \[3:0\] pins_in, output wire \[11:0\] pins_out);"
        "    wavrel_cal cal ("
        "        .clk(pins_in\[3\]), .rst_n(pins_in\[2\]), .start(pins_in\[1\]), .osc(pins_in\[0\]),"
        "        .trim(pins_out\[11:4\]), .osc_en(pins_out\[3\]), .busy(pins_out\[2\]),"
        "        .done(pins_out\[1\]), .fail(pins_out\[0\])"
        "    );"
        "endmodule"
    } \n]
}

proc wavrel::cosim::Exec {what args} {
    if {[catch {exec {*}$args 2>@1} message]} {
        error "wavrel: $what failed: $message"
    }
    return $message
}

# the logic and the model are compiled from source into the run folder, once for each folder,
# so that a run never picks up an older build
proc wavrel::cosim::Build {circuit} {
    variable root
    variable built
    set dir [wavrel::bench::dir]
    if {![dict exists $built $dir logic]} {
        set wrapper [file join $dir wavrel_cal_cosim.sv]
        set file [open $wrapper w]
        puts $file [Wrapper]
        close $file
        Exec iverilog iverilog -g2012 -s wavrel_cal_cosim -o [file join $dir wavrel_cal_cosim.vvp] \
            [file join $root rtl wavrel_cal.sv] $wrapper
        dict set built $dir logic 1
    }
    if {$circuit eq "model" && ![dict exists $built $dir model]} {
        wavrel::model_osdi $dir
        dict set built $dir model 1
    }
}

proc wavrel::cosim::Pwl {points} {
    set text "pwl("
    foreach {time level} $points {
        append text [format " %.9g %.6g" $time $level]
    }
    return "$text )"
}

proc wavrel::cosim::Controls {vdd reset} {
    variable release
    variable start
    variable pulse
    variable restart
    set edge 2e-9
    set reset_points [list 0 0 $release 0 [expr {$release + $edge}] $vdd]
    set start_points [list 0 0 $start 0 [expr {$start + $edge}] $vdd \
        [expr {$start + $pulse}] $vdd [expr {$start + $pulse + $edge}] 0]
    set last $start
    if {$reset ne ""} {
        set back [expr {$reset + $pulse}]
        set last [expr {$back + $restart}]
        lappend reset_points $reset $vdd [expr {$reset + $edge}] 0 $back 0 [expr {$back + $edge}] $vdd
        lappend start_points $last 0 [expr {$last + $edge}] $vdd \
            [expr {$last + $pulse}] $vdd [expr {$last + $pulse + $edge}] 0
    }
    return [list "vrst rst_n 0 [Pwl $reset_points]" "vstart start 0 [Pwl $start_points]" $last]
}

proc wavrel::cosim::Body {name params input reset stop circuit} {
    variable clock
    variable outputs
    variable ramp
    set vdd [wavrel::bench::vdd]
    set period [expr {1.0 / $clock}]
    set edge 2e-9

    # the transistors start from power-up; the model starts from its operating point, where
    # out rests exactly at signal ground, so that only the kick starts an oscillation
    if {$circuit eq "model"} {
        set lines [list "vsup vdd 0 dc $vdd"]
        set initial ""
    } else {
        set lines [list "vsup vdd 0 pwl(0 0 $ramp $vdd)"]
        set initial " uic"
    }
    lappend lines "emid mid 0 vdd 0 {1/3}"
    switch -- $input {
        quiet {
            lappend lines "vsrc src mid dc 0"
        }
        carrier {
            lappend lines "vcarrier tone mid sin(0 0.2 100k)" "vtone src tone sin(0 0.2 200k)"
        }
        default {
            error "wavrel: unknown input [list $input] (quiet or carrier)"
        }
    }
    lappend lines "rsrc src in 1k" "cadc out 0 5p" "eq1 q1 0 vdd 0 1" "eq0 q0 0 vdd 0 0"

    if {$circuit eq "model"} {
        lappend lines [wavrel::model_card wavrel_va $params] [wavrel::model_instance wavrel_va]
    } else {
        lappend lines [wavrel::bench::dut]
    }

    # clock, reset and start
    lappend lines [format "vclk clk 0 pulse(0 %g 0 %g %g %.6g %.6g)" $vdd $edge $edge \
        [expr {$period / 2.0 - $edge}] $period]
    lassign [Controls $vdd $reset] reset_line start_line last
    lappend lines $reset_line $start_line

    # the logic between bridges
    set digital [lmap pin $outputs {string cat $pin _d}]
    lappend lines \
        "abridge_in \[clk rst_n start osc\] \[clk_d rst_n_d start_d osc_d\] logic_in" \
        [format ".model logic_in adc_bridge in_low=%g in_high=%g" [expr {$vdd / 2.0}] [expr {$vdd / 2.0}]] \
        "acal \[clk_d rst_n_d start_d osc_d\] \[$digital\] logic_cal" \
        ".model logic_cal d_cosim simulation=\"ivlng\" sim_args=\[\"wavrel_cal_cosim.vvp\"\]" \
        "abridge_out \[$digital\] \[$outputs\] logic_out" \
        [format ".model logic_out dac_bridge out_low=0 out_high=%g t_rise=%g t_fall=%g" $vdd $edge $edge]

    # the run ends once done rises after the last start
    lappend lines ".control"
    if {$circuit eq "model"} {
        lappend lines "pre_osdi wavrel.osdi"
    }
    lappend lines \
        "set num_threads=1" \
        "save done" \
        [format "stop when time > %.9g when v(done) > %g" $last [expr {$vdd / 2.0}]] \
        [format "tran 1u %.9g 0 1u%s" $stop $initial] \
        "eprvcd rst_n_d start_d osc_d $digital > $name.vcd" \
        ".endc"
    return [join $lines \n]
}

# the logic around the model (params: the model's parameters) or around the transistor
# circuit (-circuit transistors, params empty); returns the summary of the run's record
proc wavrel::cosim::calibrate {name params args} {
    variable root
    variable clock
    set options [dict create -input quiet -reset "" -stop 4e-3 -circuit model]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "wavrel: unknown option [list $key] (-input, -reset, -stop or -circuit)"
        }
        dict set options $key $value
    }
    dict with options {}
    if {${-circuit} ni {model transistors}} {
        error "wavrel: unknown circuit [list ${-circuit}] (model or transistors)"
    }
    if {${-circuit} eq "transistors" && [dict size $params]} {
        error "wavrel: model parameters given for the transistor circuit"
    }
    foreach {what value} [list stop ${-stop} reset ${-reset}] {
        if {$value ne "" && (![string is double -strict $value] || $value <= 0)} {
            error "wavrel: $what time [list $value] is not a positive number of seconds"
        }
    }

    Build ${-circuit}
    set body [Body $name $params ${-input} ${-reset} ${-stop} ${-circuit}]
    if {${-circuit} eq "model"} {
        set path [file join [wavrel::bench::dir] $name.sp]
        set file [open $path w]
        puts $file "* wavrel $name\n$body\n.end"
        close $file
    } else {
        set path [wavrel::bench::deck $name $body]
    }

    set here [pwd]
    cd [file dirname $path]
    try {
        set log [wavrel::bench::ngspice $path]
    } finally {
        cd $here
    }
    foreach pattern {{(?m)^[^\n]*Icarus[^\n]*failed[^\n]*} {(?mi)^[^\n]*\mvvp\M[^\n]*error[^\n]*}} {
        if {[regexp $pattern $log line]} {
            error "wavrel: Icarus in [file tail $path]: [string trim $line]"
        }
    }
    return [summary [read_vcd [file join [wavrel::bench::dir] $name.vcd]] $clock]
}

# value change dump of one-bit signals: a dict of name to a flat list of time (s) and value
proc wavrel::cosim::read_vcd {path} {
    if {![file isfile $path]} {
        error "wavrel: no such file: $path"
    }
    set file [open $path]
    set tokens [regexp -all -inline {\S+} [read $file]]
    close $file
    set units {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}

    # header
    set scale ""
    set ids [dict create]
    set index 0
    set count [llength $tokens]
    set defined 0
    while {$index < $count && !$defined} {
        set token [lindex $tokens $index]
        incr index
        switch -- $token {
            {$timescale} {
                set end [lsearch -start $index -exact $tokens {$end}]
                if {$end < 0} {
                    error "wavrel: $path: \$timescale has no \$end"
                }
                set text [join [lrange $tokens $index [expr {$end - 1}]] ""]
                if {![regexp {^(1|10|100)(s|ms|us|ns|ps|fs)$} $text - factor unit]} {
                    error "wavrel: $path: unreadable timescale [list $text]"
                }
                set scale [expr {$factor * [dict get $units $unit]}]
                set index [expr {$end + 1}]
            }
            {$var} {
                set end [lsearch -start $index -exact $tokens {$end}]
                if {$end < 0} {
                    error "wavrel: $path: \$var has no \$end"
                }
                lassign [lrange $tokens $index [expr {$end - 1}]] type width id reference
                if {$width ne "1" || $reference eq ""} {
                    error "wavrel: $path: only named one-bit signals are read, not [list [lrange $tokens $index [expr {$end - 1}]]]"
                }
                if {[dict exists $ids $id]} {
                    error "wavrel: $path: code [list $id] is declared twice"
                }
                dict set ids $id $reference
                set index [expr {$end + 1}]
            }
            {$enddefinitions} {
                set end [lsearch -start $index -exact $tokens {$end}]
                if {$end < 0} {
                    error "wavrel: $path: \$enddefinitions has no \$end"
                }
                set index [expr {$end + 1}]
                set defined 1
            }
            default {
                if {[string index $token 0] ne "\$"} {
                    error "wavrel: $path: [list $token] in the header"
                }
                set end [lsearch -start $index -exact $tokens {$end}]
                if {$end < 0} {
                    error "wavrel: $path: $token has no \$end"
                }
                set index [expr {$end + 1}]
            }
        }
    }
    if {!$defined} {
        error "wavrel: $path: no \$enddefinitions"
    }
    if {$scale eq ""} {
        error "wavrel: $path: no \$timescale"
    }
    if {![dict size $ids]} {
        error "wavrel: $path: no signals"
    }

    # changes
    set signals [dict create]
    dict for {id reference} $ids {
        dict set signals $reference {}
    }
    set now ""
    foreach token [lrange $tokens $index end] {
        if {$token in {{$dumpvars} {$end}}} {
            continue
        }
        if {[regexp {^#([0-9]+)$} $token - stamp]} {
            set stamp [scan $stamp %lld]
            if {$now ne "" && $stamp < $now} {
                error "wavrel: $path: time goes back from $now to $stamp"
            }
            set now $stamp
            continue
        }
        if {![regexp {^([01xXzZ])(\S+)$} $token - value id]} {
            error "wavrel: $path: unreadable change [list $token]"
        }
        if {![dict exists $ids $id]} {
            error "wavrel: $path: change [list $token] of an undeclared code"
        }
        # ngspice writes the initial values before the first time stamp
        set time [expr {$now eq "" ? 0.0 : $now * $scale}]
        dict lappend signals [dict get $ids $id] $time [string tolower $value]
    }
    if {$now eq ""} {
        error "wavrel: $path: no time stamps"
    }
    return [dict create signals $signals end [expr {$now * $scale}]]
}

proc wavrel::cosim::Changes {record name} {
    set signals [dict get $record signals]
    if {![dict exists $signals $name]} {
        error "wavrel: the record has no signal $name"
    }
    set changes [dict get $signals $name]
    if {![llength $changes]} {
        error "wavrel: $name has no value in the record"
    }
    return $changes
}

proc wavrel::cosim::Final {record name} {
    set value [lindex [Changes $record $name] end]
    if {$value ni {0 1}} {
        error "wavrel: $name is $value at the end of the record"
    }
    return $value
}

proc wavrel::cosim::Edges {record name {to 1}} {
    set edges {}
    set last ""
    foreach {time value} [Changes $record $name] {
        if {$value eq $to && $last eq [expr {1 - $to}]} {
            lappend edges $time
        }
        set last $value
    }
    return $edges
}

# trim code after every change of a bit, as a flat list of time and code ("" while a bit is unknown)
proc wavrel::cosim::Codes {record} {
    set events {}
    foreach bit {7 6 5 4 3 2 1 0} {
        foreach {time value} [Changes $record trim${bit}_d] {
            lappend events [list $time $bit $value]
        }
    }
    array set level {7 x 6 x 5 x 4 x 3 x 2 x 1 x 0 x}
    set codes {}
    set events [lsort -real -index 0 $events]
    set total [llength $events]
    for {set index 0} {$index < $total} {} {
        set time [lindex $events $index 0]
        while {$index < $total && [lindex $events $index 0] == $time} {
            lassign [lindex $events $index] - bit value
            set level($bit) $value
            incr index
        }
        set code 0
        foreach bit {7 6 5 4 3 2 1 0} {
            if {$level($bit) ni {0 1}} {
                set code ""
                break
            }
            set code [expr {$code | ($level($bit) << $bit)}]
        }
        if {![llength $codes] || [lindex $codes end] ne $code} {
            lappend codes $time $code
        }
    }
    return $codes
}

proc wavrel::cosim::CodeAt {codes time} {
    set code ""
    foreach {at value} $codes {
        if {$at > $time} {
            break
        }
        set code $value
    }
    return $code
}

# the final state, when done rose, and the trials of the last calibration, each
# {code count} with count the clk cycles over the last 16 osc periods of the trial
proc wavrel::cosim::summary {record clock} {
    if {![string is double -strict $clock] || $clock <= 0} {
        error "wavrel: clock [list $clock] is not a frequency"
    }
    set codes [Codes $record]
    set code [lindex $codes end]
    if {$code eq ""} {
        error "wavrel: the trim code is unknown at the end of the record"
    }
    set result [dict create code $code]
    foreach name {done fail osc_en busy} {
        dict set result $name [Final $record ${name}_d]
    }

    set starts [Edges $record start_d]
    if {![llength $starts]} {
        error "wavrel: no rising edge of start in the record"
    }
    set dones [Edges $record done_d]
    set done_at [lindex $dones end]
    set start_at [lindex $starts end]
    if {$done_at ne ""} {
        foreach time $starts {
            if {$time < $done_at} {
                set start_at $time
            }
        }
    }
    dict set result start_us [expr {$start_at * 1e6}]
    dict set result done_us [expr {$done_at eq "" ? "" : $done_at * 1e6}]
    dict set result elapsed_us [expr {$done_at eq "" ? "" : ($done_at - $start_at) * 1e6}]
    dict set result done_rises [llength $dones]
    set enables [Edges $record osc_en_d]
    dict set result runs [llength $enables]

    # trials of the run that started last
    set trials {}
    set from [lindex $enables end]
    if {$from ne ""} {
        set to [dict get $record end]
        foreach time [Edges $record osc_en_d 0] {
            if {$time > $from} {
                set to $time
                break
            }
        }
        set bounds [list $from]
        foreach {time value} $codes {
            if {$time > $from && $time < $to} {
                lappend bounds $time
            }
        }
        lappend bounds $to
        set edges [Edges $record osc_d]
        for {set index 0} {$index < [llength $bounds] - 1} {incr index} {
            set begin [lindex $bounds $index]
            set end [lindex $bounds $index+1]
            set inside [lmap time $edges {expr {$time > $begin && $time < $end ? $time : [continue]}}]
            set count ""
            if {[llength $inside] >= 17} {
                set count [expr {round(([lindex $inside end] - [lindex $inside end-16]) * $clock)}]
            }
            lappend trials [list [CodeAt $codes $begin] $count]
        }
    }
    dict set result trials $trials
    return $result
}
