# Generates the datasheet's curves (doc/img/response.png, centre_code.png, calibration.png)
# with gnuplot from the run folders of a signoff run: tclsh scripts/plot_curves.tcl [SPEC_DIR]
lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_measure
package require wavrel_cosim

set root [file normalize [file join [file dirname [info script]] ..]]
set spec [file normalize [lindex [concat $argv build/signoff/wavrel/spec] 0]]
set work [file join $root build plots]
set images [file join $root doc img]
file mkdir $work

proc need {path} {
    if {![file isfile $path]} {
        error "plot_curves: $path is missing; run signoff on signoff/wavrel.toml first"
    }
    return $path
}

proc write_data {name rows} {
    set path [file join $::work $name]
    set file [open $path w]
    foreach row $rows {
        puts $file [join $row " "]
    }
    close $file
    return $path
}

proc gnuplot {script} {
    set path [file join $::work plot.gp]
    set file [open $path w]
    puts $file "set termoption noenhanced\n$script"
    close $file
    exec gnuplot $path 2>@1
}

# response at four codes, tt
set file [open [need [file join $spec trim tt command.log]]]
set log [read $file]
close $file
if {![regexp -line {^best_code = (\d+)$} $log - best]} {
    error "plot_curves: no best_code in the trim bench's log at tt"
}
set plots {}
foreach code [list 0 $best 128 255] {
    set data [wavrel::read_wrdata [need [file join $spec trim tt sweep_$code.txt]]]
    set rows [lmap f [wavrel::scale $data] m [wavrel::column $data gain mag] {list $f [expr {20.0 * log10($m)}]}]
    set path [write_data response_$code.dat $rows]
    lappend plots "'$path' using (\$1/1e3):2 with lines lw 2 title 'code $code'"
}
gnuplot [join [list \
    "set terminal pngcairo size 640,400 font ',10' noenhanced" \
    "set output '[file join $images response.png]'" \
    "set logscale x" \
    "set xlabel 'frequency (kHz)'" \
    "set ylabel 'gain (dB)'" \
    "set yrange \[-40:5\]" \
    "set grid" \
    "set key top left" \
    "plot [join $plots {, }]"] \n]

# centre frequency against the code, three corners
set plots {}
foreach corner {tt ss_cold ff_hot} {
    set rows {}
    for {set code 0} {$code < 256} {incr code} {
        set data [wavrel::read_wrdata [need [file join $spec trim $corner sweep_$code.txt]]]
        lappend rows [list $code [expr {[dict get [wavrel::peak [wavrel::scale $data] [wavrel::column $data gain mag]] freq] / 1e3}]]
    }
    set path [write_data centre_$corner.dat $rows]
    lappend plots "'$path' using 1:2 with lines lw 2 title '$corner'"
}
gnuplot [join [list \
    "set terminal pngcairo size 640,400 font ',10' noenhanced" \
    "set output '[file join $images centre_code.png]'" \
    "set xlabel 'trim code'" \
    "set ylabel 'centre frequency (kHz)'" \
    "set xrange \[0:255\]" \
    "set grid" \
    "set arrow from 0,100 to 255,100 nohead dt 2" \
    "plot [join $plots {, }]"] \n]

# calibration on the transistors at the first code, then the search around the model, tt
set data [wavrel::read_wrdata [need [file join $spec osc tt code128.txt]]]
set times [wavrel::scale $data]
set rows [lmap t $times v [wavrel::column $data v(out)] {list [expr {$t * 1e6}] $v}]
set oscillation [write_data oscillation.dat $rows]
set record [wavrel::cosim::read_vcd [need [file join $spec model tt cal.vcd]]]
# the code set at reset holds from the release until the first change
set rows {}
set held ""
foreach {time code} [wavrel::cosim::Codes $record] {
    if {$time < $wavrel::cosim::release} {
        set held $code
    } else {
        if {$held ne "" && ![llength $rows]} {
            lappend rows [list [expr {$wavrel::cosim::release * 1e6}] $held]
        }
        lappend rows [list [expr {$time * 1e6}] $code]
    }
}
set search [write_data search.dat $rows]
gnuplot [join [list \
    "set terminal pngcairo size 640,560 font ',10' noenhanced" \
    "set output '[file join $images calibration.png]'" \
    "set multiplot layout 2,1" \
    "set grid" \
    "set xlabel 'time (us), osc_en rises at 20 us'" \
    "set ylabel 'out (V)'" \
    "set title 'oscillation at code 128, no carrier, transistors'" \
    "plot '$oscillation' using 1:2 with lines notitle" \
    "set xlabel 'time (us), start at 60 us'" \
    "set ylabel 'trim code'" \
    "set title 'binary search and neighbour check, logic around the model'" \
    "set yrange \[0:255\]" \
    "plot '$search' using 1:2 with steps lw 2 notitle" \
    "unset multiplot"] \n]
puts "plot_curves: wrote response.png, centre_code.png and calibration.png from $spec"
