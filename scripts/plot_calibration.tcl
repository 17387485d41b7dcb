# Generates doc/img/calibration_logic.png with gnuplot from the record of one logic bench case:
# tclsh scripts/plot_calibration.tcl [LOGIC_RUN_DIR [CASE]]
lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_cosim
package require wavrel_plot

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file normalize [lindex [concat $argv build/signoff/wavrel/spec/logic/tt] 0]]
set name [lindex [concat [lrange $argv 1 end] corner_tt] 0]
set work [file join $root build plots]
set image [file join $root doc img calibration_logic.png]
file mkdir $work

set path [file join $run $name.vcd]
if {![file isfile $path]} {
    error "plot_calibration: $path is missing; run the logic bench first"
}
set record [wavrel::cosim::read_vcd $path]
set done [lindex [wavrel::cosim::Edges $record done_d] end]
if {$done eq ""} {
    error "plot_calibration: done never rises in $path"
}
# the run stops where done rises
set stop [expr {[dict get $record end] * 1e6}]

# one-bit signals as steps, stacked from the bottom
set traces {done_d done busy_d busy osc_d osc osc_en_d osc_en start_d start}
set plots {}
set labels {}
set offset 0
foreach {signal label} $traces {
    set rows {}
    set level 0
    foreach {time value} [wavrel::cosim::Changes $record $signal] {
        if {$value ni {0 1}} {
            error "plot_calibration: $signal is $value at [expr {$time * 1e6}] us"
        }
        set level $value
        lappend rows [list [expr {$time * 1e6}] [expr {$offset + 0.7 * $value}]]
    }
    lappend rows [list $stop [expr {$offset + 0.7 * $level}]]
    set data [wavrel::plot::write_data $work wave_$label.dat $rows]
    lappend plots "'$data' using 1:2 with steps lw 1.5 notitle"
    lappend labels "'$label' [expr {$offset + 0.35}]"
    incr offset
}

# trim code from the first clock under reset
set rows {}
foreach {time code} [wavrel::cosim::Codes $record] {
    if {$code ne "" && $time > 0} {
        lappend rows [list [expr {$time * 1e6}] $code]
    }
}
lappend rows [list $stop [lindex $rows end 1]]
set search [wavrel::plot::write_data $work wave_trim.dat $rows]

wavrel::plot::gnuplot $work calibration_logic.gp [list \
    "set terminal pngcairo size 720,560 font ',10' noenhanced" \
    "set output '$image'" \
    "set multiplot layout 2,1" \
    "set xrange \[0:[expr {$stop + 50.0}]\]" \
    "set grid x" \
    "set ytics ([join $labels {, }])" \
    "set yrange \[-0.3:$offset\]" \
    "set title 'calibration around the model, $name'" \
    "unset xlabel" \
    "plot [join $plots {, }]" \
    "set title ''" \
    "set xlabel 'time (us)'" \
    "set ylabel 'trim code'" \
    "set ytics auto" \
    "set yrange \[0:255\]" \
    "set grid" \
    "plot '$search' using 1:2 with steps lw 2 notitle" \
    "unset multiplot"]
puts "plot_calibration: wrote [file tail $image] from $path"
