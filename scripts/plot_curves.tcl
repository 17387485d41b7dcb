# Generates the datasheet's curves (doc/img/response.png, centre_code.png, calibration.png)
# with gnuplot from the run folders of a signoff run and of make sweep:
# tclsh scripts/plot_curves.tcl [SPEC_DIR [SWEEP_DIR]]
lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_measure
package require wavrel_cosim
package require wavrel_plot

set root [file normalize [file join [file dirname [info script]] ..]]
set spec [file normalize [lindex [concat $argv build/signoff/wavrel/spec] 0]]
set sweep [file normalize [lindex [concat [lrange $argv 1 end] build/sweep] 0]]
set work [file join $root build plots]
set images [file join $root doc img]
file mkdir $work

proc need {path} {
    if {![file isfile $path]} {
        error "plot_curves: $path is missing; run signoff on signoff/wavrel.toml and make sweep first"
    }
    return $path
}

# response at four codes, tt
set file [open [need [file join $spec trim tt command.log]]]
set log [read $file]
close $file
if {![regexp -line {^best_code = (\d+)$} $log - best]} {
    error "plot_curves: no best_code in the trim bench's log at tt"
}
# trim's wide sweeps are codes 0, 128, 255 and the nominal code, its fine sweeps the best code
# then 0, 128 and 255; each curve joins the two around its peak
proc response_rows {files} {
    set rows {}
    foreach name $files {
        set data [wavrel::read_wrdata [need [file join $::spec trim tt $name]]]
        foreach f [wavrel::scale $data] m [wavrel::column $data gain mag] {
            lappend rows [list $f [expr {20.0 * log10($m)}]]
        }
    }
    lsort -real -index 0 $rows
}
set plots {}
foreach code [list 0 $best 128 255] files [list {wide_0.txt fine_1.txt} {fine_0.txt} \
        {wide_1.txt fine_2.txt} {wide_2.txt fine_3.txt}] {
    set rows [response_rows $files]
    set path [wavrel::plot::write_data $work response_$code.dat $rows]
    lappend plots "'$path' using (\$1/1e3):2 with lines lw 2 title 'code $code'"
}
wavrel::plot::gnuplot $work plot.gp [list \
    "set terminal pngcairo size 640,400 font ',10' noenhanced" \
    "set output '[file join $images response.png]'" \
    "set logscale x" \
    "set xlabel 'frequency (kHz)'" \
    "set ylabel 'gain (dB)'" \
    "set yrange \[-40:5\]" \
    "set grid" \
    "set key top left" \
    "plot [join $plots {, }]"]

# centre frequency against the code, three corners
set plots {}
foreach corner {tt ss_cold ff_hot} {
    set rows {}
    for {set code 0} {$code < 256} {incr code} {
        # a code whose operating point fell back was solved again in a run of its own
        set folder [file join $sweep $corner spec sweep $corner]
        set again [file join $folder sweep_again${code}_0.txt]
        set data [wavrel::read_wrdata [need [expr {[file isfile $again] ? $again : [file join $folder sweep_$code.txt]}]]]
        lappend rows [list $code [expr {[dict get [wavrel::peak [wavrel::scale $data] [wavrel::column $data gain mag]] freq] / 1e3}]]
    }
    set path [wavrel::plot::write_data $work centre_$corner.dat $rows]
    lappend plots "'$path' using 1:2 with lines lw 2 title '$corner'"
}
wavrel::plot::gnuplot $work plot.gp [list \
    "set terminal pngcairo size 640,400 font ',10' noenhanced" \
    "set output '[file join $images centre_code.png]'" \
    "set xlabel 'trim code'" \
    "set ylabel 'centre frequency (kHz)'" \
    "set xrange \[0:255\]" \
    "set grid" \
    "set arrow from 0,100 to 255,100 nohead dt 2" \
    "plot [join $plots {, }]"]

# calibration on the transistors at the first code, then the search around the model, tt
set data [wavrel::read_wrdata [need [file join $spec osc_first tt code128.txt]]]
set times [wavrel::scale $data]
set rows [lmap t $times v [wavrel::column $data v(out)] {list [expr {$t * 1e6}] $v}]
set oscillation [wavrel::plot::write_data $work oscillation.dat $rows]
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
set search [wavrel::plot::write_data $work search.dat $rows]
wavrel::plot::gnuplot $work plot.gp [list \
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
    "unset multiplot"]
puts "plot_curves: wrote response.png, centre_code.png and calibration.png from $spec and $sweep"
