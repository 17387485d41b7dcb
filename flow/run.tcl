#!/usr/bin/env tclsh
# usage: tclsh flow/run.tcl WORK_DIR [TARGET]

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh flow/run.tcl WORK_DIR \[TARGET\]"
    exit 2
}
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "flow: FLOW_HOME does not name the OpenROAD flow scripts"
    exit 2
}

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [lindex $argv 0]]
set target [expr {[llength $argv] == 2 ? [lindex $argv 1] : "finish"}]
file mkdir $work

# the platform's Metal2 and Metal4 tracks miss the cells' 0.48 um pin grid, which
# made pin access take most of the routing time, so every lower layer gets
# tracks on the cell grid (0.48 um in x, 0.42 um in y)
set tracks [file join $work tracks.tcl]
set file [open $tracks w]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    puts $file "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
}
puts $file "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
puts $file "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
close $file

# run from the work folder, since some steps write into the current directory
cd $work
set env(TMPDIR) /tmp
if {[catch {exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work MAKE_TRACKS=$tracks \
        $target >@ stdout 2>@ stderr} message]} {
    puts stderr "flow: $message"
    exit 1
}
