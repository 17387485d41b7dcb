package require Tcl 8.6
package require wavrel_measure
package provide wavrel_bench 1.0

namespace eval wavrel::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable target 100e3
    variable nominal_code 89
    variable runs 0
    variable clock 125e-9
    variable marker 0
    variable search ""
    namespace export setting vdd dir figure deck run bits pins ramp_pins alter_pins dut frame sweeps centre fine best_code best_response slurp derive injected crossing_figures control_head cal_constant oscillate
}

proc wavrel::bench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "wavrel: SIGNOFF_$name is not set; run the bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

proc wavrel::bench::vdd {} {
    return [setting VDD]
}

proc wavrel::bench::dir {} {
    return [setting DIR]
}

proc wavrel::bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# a deck around the whole circuit: models, the leaf cells, then the parents
proc wavrel::bench::deck {name body} {
    variable root
    set path [file join [dir] $name.sp]
    set text [join [list \
        "* wavrel $name" \
        ".include [setting HEADER]" \
        ".include [setting NETLIST]" \
        ".include $root/spice/wavrel_section.spice" \
        ".include $root/spice/wavrel.spice" \
        $body \
        ".end"] \n]
    set file [open $path w]
    puts $file $text
    close $file
    return $path
}

# ngspice in batch; any error, abort or failed step voids the run, and so does an operating
# point that fell back to a transient one unless the caller solves such analyses again
proc wavrel::bench::ngspice {path {fallback 0}} {
    variable runs
    incr runs
    set log [file rootname $path].log
    set status [catch {exec ngspice -b [file tail $path] < /dev/null > $log 2>@1} message]
    if {$status} {
        error "wavrel: ngspice failed on [file tail $path]: $message; see $log"
    }
    set text [slurp $log]
    check_log $text [file tail $path] $log $fallback
    return $text
}

proc wavrel::bench::check_log {text name log {fallback 0}} {
    set patterns {
        {(?m)^\s*(Error|ERROR|Fatal)\b[^\n]*}
        {(?m)^[^\n]*simulation\(s\) aborted[^\n]*}
        {(?m)^[^\n]*Timestep too small[^\n]*}
        {(?m)^[^\n]*no such vector[^\n]*}
        {(?m)^[^\n]*Unable to open[^\n]*}
    }
    if {!$fallback} {
        lappend patterns {(?m)^[^\n]*Transient op finished[^\n]*}
    }
    foreach pattern $patterns {
        if {[regexp $pattern $text line]} {
            error "wavrel: ngspice on $name: [string trim $line]; see $log"
        }
    }
}

proc wavrel::bench::run {name body {fallback 0}} {
    set path [deck $name $body]
    set here [pwd]
    cd [file dirname $path]
    try {
        return [ngspice $path $fallback]
    } finally {
        cd $here
    }
}

# positions, among the analyses of a run, of those whose operating point fell back to a transient
proc wavrel::bench::fallbacks {log} {
    set found {}
    set count 0
    foreach line [split $log \n] {
        if {[string match "No. of Data Rows*" $line]} {
            incr count
        } elseif {[string match "*Transient op finished*" $line]} {
            lappend found $count
        }
    }
    return [lsort -unique -integer $found]
}

proc wavrel::bench::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 255} {
        error "wavrel: trim code $code is not 0 to 255"
    }
    set levels {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($code >> $bit) & 1}]
    }
    return $levels
}

# static control pins, as the logic's outputs hold them
proc wavrel::bench::pins {code {q 2} {osc_en 0}} {
    set vdd [vdd]
    set lines {}
    foreach bit {7 6 5 4 3 2 1 0} level [bits $code] {
        lappend lines "vtrim$bit trim$bit 0 dc [expr {$vdd * $level}]"
    }
    lappend lines "vq1 q1 0 dc [expr {$vdd * (($q >> 1) & 1)}]"
    lappend lines "vq0 q0 0 dc [expr {$vdd * ($q & 1)}]"
    lappend lines "vosc_en osc_en 0 dc [expr {$vdd * $osc_en}]"
    return [join $lines \n]
}

# pins that follow the supply node through a ramp
proc wavrel::bench::ramp_pins {code {q 2}} {
    set lines {}
    foreach bit {7 6 5 4 3 2 1 0} level [bits $code] {
        lappend lines "etrim$bit trim$bit 0 vdd 0 $level"
    }
    lappend lines "eq1 q1 0 vdd 0 [expr {($q >> 1) & 1}]"
    lappend lines "eq0 q0 0 vdd 0 [expr {$q & 1}]"
    return [join $lines \n]
}

proc wavrel::bench::alter_pins {code q} {
    set vdd [vdd]
    set lines {}
    foreach bit {7 6 5 4 3 2 1 0} level [bits $code] {
        lappend lines "alter vtrim$bit dc = [expr {$vdd * $level}]"
    }
    lappend lines "alter vq1 dc = [expr {$vdd * (($q >> 1) & 1)}]"
    lappend lines "alter vq0 dc = [expr {$vdd * ($q & 1)}]"
    return [join $lines \n]
}

proc wavrel::bench::dut {} {
    return "xdut vdd 0 in out vcm trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 q1 q0 osc_en osc wavrel"
}

# 1 kohm source, 5 pF adc load
proc wavrel::bench::frame {source {supply "dc {vdd}"}} {
    return [join [list \
        "vsup vdd 0 $supply" \
        "vsrc src 0 $source" \
        "rsrc src in 1k" \
        "cadc out 0 5p" \
        [dut]] \n]
}

# several ac sweeps in one run: each entry is {code q start stop per_decade ?temp?}
proc wavrel::bench::sweeps {name entries} {
    # every vector of 256 extracted sweeps kept in one run took over 9 GB
    set control [list [control_head] "save v(out) v(src)"]
    set heated [expr {[join [lmap entry $entries {lindex $entry 5}] ""] ne ""}]
    set index 0
    foreach entry $entries {
        lassign $entry code q start stop per_decade temp

        # a temperature set for one sweep would hold for those after it
        if {$temp ne ""} {
            lappend control "option temp=$temp"
        } elseif {$heated} {
            lappend control "option temp=[setting TEMP]"
        }
        lappend control [alter_pins $code $q] \
            "ac dec $per_decade $start $stop" \
            "let gain = v(out)/v(src)" \
            "wrdata ${name}_$index.txt gain"
        incr index
    }
    lappend control ".endc"
    lassign [lindex $entries 0] code q
    set log [run $name [join [list [frame "dc {vdd/3} ac 1"] [pins $code $q] {*}$control] \n] [expr {[llength $entries] > 1}]]
    set results {}
    for {set index 0} {$index < [llength $entries]} {incr index} {
        set data [wavrel::read_wrdata [file join [dir] ${name}_$index.txt]]
        lappend results [list [wavrel::scale $data] [wavrel::column $data gain mag]]
    }

    # the operating point of a long sweep can fall back to a transient one, which may leave a
    # node unsettled, so each such code is solved again in a run of its own
    foreach index [fallbacks $log] {
        if {$index >= [llength $entries]} {
            error "wavrel: $name fell back to a transient operating point after its last analysis"
        }
        lset results $index [lindex [sweeps ${name}_again$index [list [lindex $entries $index]]] 0]
    }
    return $results
}

# centre frequency of one code, over the range that every corner can reach
# the search's codes share one ngspice in pipe mode, which saves loading the circuit for each;
# a code whose operating point falls back to a transient one is solved again in a run of its own
proc wavrel::bench::centre {code {q 2}} {
    variable runs
    variable search
    if {$search eq ""} {
        set path [deck search [join [list [frame "dc {vdd/3} ac 1"] [pins $code $q]] \n]]
        set pipe [Pipe $path]
        set search [dict create pipe $pipe log [file rootname $path].log count 0]
        Record [talk $pipe "set noaskquit\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\nsave v(out) v(src)"]
    }
    set pipe [dict get $search pipe]
    dict incr search count
    set index [dict get $search count]
    set file search_$index.txt
    set text [talk $pipe [join [list [alter_pins $code $q] "ac dec 100 25e3 400e3" \
        "let gain = v(out)/v(src)" "wrdata $file gain"] \n]]
    Record $text
    if {[string match "*Transient op finished*" $text]} {
        lassign [lindex [sweeps centre_${code}_[incr runs] [list [list $code $q 25e3 400e3 100]]] 0] freqs mags
    } else {
        check_log $text search.sp [dict get $search log]
        set data [wavrel::read_wrdata [file join [dir] $file]]
        set freqs [wavrel::scale $data]
        set mags [wavrel::column $data gain mag]
    }
    return [dict get [wavrel::peak $freqs $mags] freq]
}

proc wavrel::bench::Record {text} {
    variable search
    set file [open [dict get $search log] a]
    puts -nonewline $file $text
    close $file
}

# ngspice in pipe mode on a deck, started in the run folder
proc wavrel::bench::Pipe {path} {
    set here [pwd]
    cd [dir]
    try {
        set pipe [open [list |ngspice -p [file tail $path] 2>@1] r+]
    } finally {
        cd $here
    }
    fconfigure $pipe -buffering line
    return $pipe
}

# commands to ngspice in pipe mode, and what it printed until it had done them
proc wavrel::bench::talk {pipe commands} {
    variable marker
    puts $pipe $commands
    puts $pipe "echo @@[incr marker]"
    set output {}
    while {1} {
        if {[gets $pipe line] < 0} {
            error "wavrel: ngspice ended before [lindex [split $commands \n] end]"
        }
        if {$line eq "@@$marker"} {
            return $output
        }
        append output $line \n
    }
}

# q and gain from a fine sweep about a known centre
proc wavrel::bench::fine {name entries} {
    set wide {}
    foreach entry $entries {
        lassign $entry code q f0
        lappend wide [list $code $q [expr {0.7 * $f0}] [expr {1.4 * $f0}] 2000]
    }
    set results {}
    foreach response [sweeps $name $wide] {
        lassign $response freqs mags
        set result [wavrel::bandwidth $freqs $mags]
        dict set result gain_db [expr {20.0 * log10([dict get $result peak_mag])}]
        lappend results $result
    }
    return $results
}

# the shared trim search, on the transistors at this corner
proc wavrel::bench::best_code {{q 2}} {
    variable target
    return [wavrel::best_code [list wavrel::bench::centre_of $q] $target 0 255]
}

proc wavrel::bench::centre_of {q code} {
    return [centre $code $q]
}

# the best code and its fine response, printed as best_code and f0_khz
proc wavrel::bench::best_response {} {
    set best [best_code]
    set code [dict get $best code]
    lassign [fine fine [list [list $code 2 [dict get $best freq]]]] response
    figure best_code $code
    figure f0_khz [expr {[dict get $response peak_freq] / 1e3}]
    return [list $code $response]
}

proc wavrel::bench::slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# a copy of a subcircuit with one instance's node brought out as a new port, so that a loop can be broken there
proc wavrel::bench::derive {text cell copy instance node port {child ""} {child_copy ""}} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text - ports]} {
        error "wavrel: no .subckt $cell to derive $copy from"
    }
    set start [string first ".subckt $cell " $text]
    set end [string first ".ends" $text $start]
    set body [string trimright [string range $text $start [expr {$end - 1}]]]
    set lines {}
    set found 0
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} [regsub {\s\$\s.*$} $line {}]]
        if {[string tolower [lindex $words 0]] eq [string tolower $instance]} {
            set found 1
            set model [lindex $words end]
            set nodes [lrange $words 1 end-1]
            if {$node ne ""} {
                set index [lsearch -exact $nodes $node]
                if {$index < 0} {
                    error "wavrel: $instance in $cell has no node $node"
                }
                lset nodes $index $port
            } else {
                lappend nodes $port
            }
            if {$child ne ""} {
                set model $child_copy
            }
            set line "$instance [join $nodes] $model"
        }
        lappend lines $line
    }
    if {!$found} {
        error "wavrel: $cell has no instance $instance"
    }
    lset lines 0 ".subckt $copy $ports $port"
    return "[join $lines \n]\n.ends $copy\n"
}

# a bench's entry: any error ends it with its message and a non-zero exit
proc wavrel::bench::main {script} {
    variable search
    set status [catch {uplevel #0 $script} message]
    if {$search ne ""} {
        catch {puts [dict get $search pipe] quit}
        catch {close [dict get $search pipe]}
    }
    if {$status} {
        puts stderr $message
        exit 1
    }
}

# loop gain from the voltage and current injection runs at one break point
proc wavrel::bench::injected {voltage_file current_file} {
    set voltage [wavrel::read_wrdata [file join [dir] $voltage_file]]
    set current [wavrel::read_wrdata [file join [dir] $current_file]]
    set freqs [wavrel::scale $voltage]
    if {$freqs ne [wavrel::scale $current]} {
        error "wavrel: the two injections ran on different frequencies"
    }
    lassign [wavrel::double_injection \
        [wavrel::column $voltage tv re] [wavrel::column $voltage tv im] \
        [wavrel::column $current ti re] [wavrel::column $current ti im]] re im
    return [list $freqs $re $im]
}

# every unity crossing of a loop_margin result, with its margin
proc wavrel::bench::crossing_figures {result {suffix ""}} {
    set count 0
    foreach crossing [dict get $result crossings] {
        incr count
        figure crossing${count}${suffix}_khz [expr {[dict get $crossing freq] / 1e3}]
        figure crossing${count}${suffix}_margin_deg [dict get $crossing margin_deg]
    }
    figure ugf${suffix}_mhz [expr {[dict get $result ugf] / 1e6}]
}

# start of a control block whose wrdata files the measurement code reads
proc wavrel::bench::control_head {} {
    return ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10"
}

# a localparam of the calibration logic, in clocks of the reference
proc wavrel::bench::cal_constant {name {path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root rtl wavrel_cal.sv]
    }
    if {![file isfile $path]} {
        error "wavrel: no calibration logic at $path"
    }
    set pattern [format {(?m)^\s*localparam\s+(?:\w+\s+)?(?:\[[^\]]*\]\s*)?%s\s*=\s*(?:\d*'d)?(\d+)\s*;} $name]
    if {![regexp $pattern [slurp $path] - value]} {
        error "wavrel: no localparam $name in $path"
    }
    return [scan $value %d]
}

# a transient that ends once the rising edges of osc after from are regular plus extra periods,
# and hold count edges after count_from; ngspice runs in pipe mode and is stopped every 8 periods
# regular here means every period within 0.03% of the mean of the last 16. the oscillation's
# frequency still drifts by 0.3% while its swing grows, well inside the 2% that marks its edges
# as regular for the logic, and the ratio has a window of 0.3%
proc wavrel::bench::oscillate {name body saves from period limit step {extra 17} {count_from ""} {count 0} {tolerance 3e-4}} {
    variable runs
    incr runs
    set path [file join [dir] $name.sp]
    set file [open $path w]
    puts $file [join [list "* wavrel $name" \
        ".include [setting HEADER]" ".include [setting NETLIST]" \
        ".include $::wavrel::bench::root/spice/wavrel_section.spice" \
        ".include $::wavrel::bench::root/spice/wavrel.spice" $body ".end"] \n]
    close $file
    set log [file rootname $path].log
    set vdd [vdd]
    set pipe [Pipe $path]
    set output {}
    set check {{} {
        upvar 1 output output name name log log
        wavrel::bench::check_log $output $name.sp $log
    }}

    set stop [expr {$from + ($extra + 1) * $period}]
    if {$count_from ne ""} {
        set stop [expr {max($stop, $count_from + ($count + 1) * $period)}]
    }
    set done 0
    try {
        append output [talk $pipe [join [list "set noaskquit" "set wr_singlescale" "set wr_vecnames" \
            "option numdgt=10" "save [join $saves]" \
            "stop when time > [format %.6g [expr {min($stop, $limit)}]]" \
            [format "tran %g %g 0 %g" $step $limit $step]] \n]]
        apply $check
        while {1} {
            append output [talk $pipe "wrdata ${name}_osc.txt v(osc)"]
            set data [wavrel::read_wrdata [file join [dir] ${name}_osc.txt]]
            set times [wavrel::scale $data]
            set osc [wavrel::column $data v(osc)]
            set edges [wavrel::edges $times $osc [expr {$vdd / 2.0}] rise $from]
            set counted [expr {$count_from eq "" ? 0 : [llength [wavrel::edges $times $osc [expr {$vdd / 2.0}] rise $count_from]]}]
            if {[wavrel::regular_periods $edges 16 $tolerance] >= $extra && $counted >= $count} {
                set done 1
                break
            }
            if {[lindex $times end] >= $limit * (1.0 - 1e-9)} {
                break
            }
            set stop [expr {min([lindex $times end] + 8.0 * $period, $limit)}]
            append output [talk $pipe "delete all\nstop when time > [format %.6g $stop]\nresume"]
            apply $check
        }
        append output [talk $pipe "wrdata $name.txt [join $saves]"]
        puts $pipe quit
    } finally {
        catch {chan close $pipe write}
        append output [read $pipe]
        set logFile [open $log w]
        puts -nonewline $logFile $output
        close $logFile
        catch {close $pipe}
    }
    apply $check
    if {!$done} {
        error "wavrel: $name ended at [format %.4g [expr {$limit * 1e6}]] us without [expr {$count ? "$count rising edges after the wait and " : ""}]$extra regular periods"
    }
    return [wavrel::read_wrdata [file join [dir] $name.txt]]
}
