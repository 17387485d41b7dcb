package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require wavrel_bench

test fallbacks-1.1 {positions of analyses whose operating point fell back} -body {
    set log [join {
        "Note: Starting dynamic gmin stepping"
        "No. of Data Rows : 121"
        "Note: Transient op started"
        "Note: Transient op finished successfully"
        "No. of Data Rows : 121"
        "No. of Data Rows : 121"
        "Note: Transient op finished successfully"
        "No. of Data Rows : 121"
    } \n]
    wavrel::bench::fallbacks $log
} -result {1 3}

test fallbacks-1.2 {a clean log has none} -body {
    wavrel::bench::fallbacks "No. of Data Rows : 121\nNo. of Data Rows : 121"
} -result {}

test bits-1.1 {msb first} -body {
    list [wavrel::bench::bits 1] [wavrel::bench::bits 128] [wavrel::bench::bits 89]
} -result {{0 0 0 0 0 0 0 1} {1 0 0 0 0 0 0 0} {0 1 0 1 1 0 0 1}}

test bits-1.2 {a code off the array fails} -body {
    wavrel::bench::bits 256
} -returnCodes error -match glob -result {*not 0 to 255*}

test bits-1.3 {a garbled code fails} -body {
    wavrel::bench::bits 8x
} -returnCodes error -match glob -result {*not 0 to 255*}

test derive-1.1 {one node of one instance becomes a new port} -body {
    set text ".subckt top a b\nx1 a n1 leaf\nx2 n1 b leaf \$ note\n.ends top\n"
    wavrel::bench::derive $text top top_probe x2 n1 brk
} -result ".subckt top_probe a b brk\nx1 a n1 leaf\nx2 brk b leaf\n.ends top_probe\n"

test derive-1.2 {an instance gets the new node and a renamed child} -body {
    set text ".subckt top a b\nx1 a b leaf\n.ends top\n"
    wavrel::bench::derive $text top top_probe x1 "" brk leaf leaf_probe
} -result ".subckt top_probe a b brk\nx1 a b brk leaf_probe\n.ends top_probe\n"

test derive-1.3 {a missing node fails} -body {
    wavrel::bench::derive ".subckt top a\nx1 a leaf\n.ends top\n" top copy x1 zz brk
} -returnCodes error -match glob -result {*has no node zz*}

test derive-1.4 {a missing subcircuit fails} -body {
    wavrel::bench::derive ".subckt other a\n.ends other\n" top copy x1 a brk
} -returnCodes error -match glob -result {*no .subckt top*}

set cases [file join [file dirname [file normalize [info script]]] cases]

test cal_constant-1.1 {sized and plain localparams} -body {
    set path [file join $cases cal_constants.sv]
    list [wavrel::bench::cal_constant FIRST_SETTLE $path] [wavrel::bench::cal_constant FIRST_TIMEOUT $path] \
        [wavrel::bench::cal_constant SETTLE $path] [wavrel::bench::cal_constant PLAIN $path]
} -result {4096 6000 512 77}

test cal_constant-1.2 {a name only in a comment is missing} -body {
    wavrel::bench::cal_constant TIMEOUT [file join $cases cal_constants.sv]
} -returnCodes error -match glob -result {*no localparam TIMEOUT in*}

test cal_constant-1.3 {a missing file fails} -body {
    wavrel::bench::cal_constant FIRST_SETTLE [file join $cases no_such.sv]
} -returnCodes error -match glob -result {*no calibration logic at*}

test cal_constant-1.4 {the logic names both first-trial constants} -body {
    list [string is integer -strict [wavrel::bench::cal_constant FIRST_SETTLE]] \
        [string is integer -strict [wavrel::bench::cal_constant FIRST_TIMEOUT]]
} -result {1 1}

test sweeps-1.1 {a sweep's temperature holds for that sweep only} -setup {
    array set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_VDD) 1.2
    set ::env(SIGNOFF_TEMP) 27
    rename wavrel::bench::run wavrel::bench::run_saved
    proc wavrel::bench::run {name body args} {
        lappend ::decks $body
        error "stopped before ngspice"
    }
    set ::decks {}
} -body {
    catch {wavrel::bench::sweeps held {{89 2 25e3 400e3 100 -40} {89 2 25e3 400e3 100} {89 2 25e3 400e3 100 85}}}
    catch {wavrel::bench::sweeps plain {{89 2 25e3 400e3 100} {128 2 25e3 400e3 100}}}
    lmap deck $::decks {lsearch -all -inline -glob [split $deck \n] "option temp*"}
} -cleanup {
    rename wavrel::bench::run {}
    rename wavrel::bench::run_saved wavrel::bench::run
    unset -nocomplain ::env(SIGNOFF_VDD) ::env(SIGNOFF_TEMP)
    array set ::env [array get saved]
} -result {{{option temp=-40} {option temp=27} {option temp=85}} {}}

cleanupTests
