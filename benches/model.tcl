lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench
package require wavrel_model
package require wavrel_cosim

namespace eval model {
    namespace import ::wavrel::bench::*
    variable fit_codes {0 128 255}
    variable c_unit 143e-15
    variable enable 20e-6
    variable step 50e-9
}

# the pins with osc_en stepped after the operating point
proc model::stepped_pins {code edge} {
    set vdd [vdd]
    set stepped [format "vosc_en osc_en 0 pwl(0 0 %g 0 %g %g)" $edge [expr {$edge + 5e-9}] $vdd]
    regsub -line {^vosc_en osc_en 0 dc .*$} [pins $code] $stepped lines
    return $lines
}

# transistor centre frequency, q and gain at several codes: a wide sweep, then a fine one
proc model::response {name codes} {
    set wide {}
    foreach code $codes {
        lappend wide [list $code 2 25e3 400e3 100]
    }
    set entries {}
    foreach code $codes response [sweeps ${name}_wide $wide] {
        lassign $response freqs mags
        lappend entries [list $code 2 [dict get [wavrel::peak $freqs $mags] freq]]
    }
    set results {}
    foreach code $codes result [fine ${name}_fine $entries] {
        dict set results $code [dict create f0 [dict get $result peak_freq] q [dict get $result q] gain_db [dict get $result gain_db]]
    }
    return $results
}

# what the input still reaches at the centre frequency with osc_en high; the operating point
# of the oscillating section can fall back to a transient one, which only moves this estimate
proc model::feedthrough {code f0} {
    run osc_ac [join [list \
        [frame "dc {vdd/3} ac 1"] \
        [pins $code 2 1] \
        [control_head] \
        "save v(out) v(src)" \
        [format "ac lin 3 %g %g" [expr {0.99 * $f0}] [expr {1.01 * $f0}]] \
        "let gain = v(out)/v(src)" \
        "wrdata osc_ac.txt gain" \
        ".endc"] \n] 1
    set data [wavrel::read_wrdata [file join [dir] osc_ac.txt]]
    return [lindex [wavrel::column $data gain mag] 1]
}

# out's step on the osc_en edge and the growth after it, with no input
proc model::kick {code f0} {
    set edge 10e-6
    set from [expr {$edge + 2.0 / $f0}]
    set stop [expr {$edge + 26.0 / $f0}]
    run kick [join [list \
        [frame "dc {vdd/3}"] \
        [stepped_pins $code $edge] \
        [control_head] \
        "save v(out)" \
        [format "tran 10n %g 0 50n" $stop] \
        "wrdata kick.txt v(out)" \
        ".endc"] \n]
    set data [wavrel::read_wrdata [file join [dir] kick.txt]]
    set times [wavrel::scale $data]
    set out [wavrel::column $data v(out)]
    set stop [lindex $times end]

    # the oscillation grows about out's own level, which the ota's offset moves off vcm
    set centre [expr {[wavrel::integrate $times $out $from $stop] / ($stop - $from)}]
    set largest [tcl::mathfunc::max {*}[lmap value [lrange $out [lsearch -sorted -real -bisect $times $from] end] {expr {abs($value - $centre)}}]]
    dict create step [wavrel::kick_size $times $out $edge 2.5e-6] \
        growth [wavrel::growth_rate $times $out $centre $from $stop [expr {0.5 * $largest}]]
}

# the calibration oscillation with a 400 mVpp carrier and an equal 200 kHz tone at the input;
# edges are read from the logic's settle wait after a code change, since the squarer can toggle
# on the kick, and judged over the regular run only
# a section whose oscillation clips at the OTA's rails stopped ngspice on a time step too small
# with steps of up to 100 ns, so they are held to 50 ns
proc model::oscillation {code f0} {
    variable enable
    variable step
    set vdd [vdd]
    set from [expr {$enable + [cal_constant SETTLE] * $::wavrel::bench::clock}]
    set body [join [list \
        "vsup vdd 0 dc {vdd}" \
        "emid mid 0 vdd 0 0.333333" \
        "vcarrier tone mid sin(0 0.2 100k)" \
        "vtone src tone sin(0 0.2 200k)" \
        "rsrc src in 1k" \
        "cadc out 0 5p" \
        [dut] \
        [stepped_pins $code $enable]] \n]
    set data [oscillate carrier $body {v(out) v(osc) v(xdut.vcm_core)} $from [expr {1.0 / $f0}] \
        [expr {$from + 200.0 / $f0}] $step]

    set times [wavrel::scale $data]
    set out [wavrel::column $data v(out)]
    set vcm [lindex [wavrel::column $data v(xdut.vcm_core)] end]
    set osc [wavrel::column $data v(osc)]
    set edges [wavrel::edges $times $osc [expr {$vdd / 2.0}] rise $from]
    set regular [wavrel::oscillation $edges 16 3e-4]
    set freq [dict get $regular freq]
    set built [dict get $regular built]
    set check [wavrel::edge_check $times $out $vcm $osc [expr {$vdd / 2.0}] $built]

    set tail [lrange $out [lsearch -sorted -real -bisect $times $built] end]
    set swing [expr {[tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail]}]
    dict create freq $freq swing $swing expected [dict get $check expected] seen [dict get $check seen]
}

# the model alone in ac, for its own centre frequency at some codes
proc model::model_centres {parameters codes} {
    set lines [list \
        "* wavrel model centre" \
        [wavrel::model_card wavrel_va $parameters] \
        "vsup vdd 0 dc 1.2" \
        "vsrc src 0 dc 0.4 ac 1" \
        "rsrc src in 1k" \
        "cadc out 0 5p" \
        "vq1 q1 0 dc 1.2" \
        "vq0 q0 0 dc 0" \
        "vosc_en osc_en 0 dc 0" \
        [wavrel::model_instance wavrel_va]]
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend lines "vtrim$bit trim$bit 0 dc 0"
    }
    lappend lines ".control" "pre_osdi [wavrel::model_osdi [dir]]" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    set index 0
    foreach code $codes {
        foreach bit {7 6 5 4 3 2 1 0} level [bits $code] {
            lappend lines "alter vtrim$bit dc = [expr {1.2 * $level}]"
        }
        lappend lines "ac dec 20000 25k 400k" "let gain = v(out)/v(src)" "wrdata model_$index.txt gain"
        incr index
    }
    lappend lines ".endc" ".end"
    set path [file join [dir] model_centre.sp]
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    set here [pwd]
    cd [dir]
    try {
        wavrel::bench::ngspice $path
    } finally {
        cd $here
    }
    set result {}
    for {set index 0} {$index < [llength $codes]} {incr index} {
        set data [wavrel::read_wrdata [file join [dir] model_$index.txt]]
        lappend result [dict get [wavrel::peak [wavrel::scale $data] [wavrel::column $data gain mag]] freq]
    }
    return $result
}

# centre frequency against the code from the fit codes, checked at a code the fit did not use
proc model::fit {} {
    variable fit_codes
    variable c_unit
    set fitted [response fit $fit_codes]
    set freqs [lmap code $fit_codes {dict get $fitted $code f0}]
    set line [wavrel::fit_centre $fit_codes $freqs $c_unit]
    figure fit_residual_pct [dict get $line residual_pct]

    set code [wavrel::code_for $line 100e3 1 254]
    if {$code in $fit_codes} {
        incr code -1
    }
    set check [dict get [response check [list $code]] $code]
    figure check_code $code
    figure check_f0_khz [expr {[dict get $check f0] / 1e3}]
    return [list $line $code $check]
}

proc model::ac {} {
    variable c_unit
    lassign [fit] line code check
    set parameters [dict create \
        r_eff [dict get $line r_eff] c_fixed [dict get $line c_fixed] c_unit $c_unit \
        q_mid [dict get $check q] gain_db [dict get $check gain_db]]
    lassign [model_centres $parameters [list $code]] model_f0
    figure f0_agree_pct [expr {100.0 * ($model_f0 / [dict get $check f0] - 1.0)}]
}

proc model::main {} {
    variable c_unit
    lassign [fit] line code check
    set f0 [dict get $check f0]

    # calibration mode on the transistors
    set through [feedthrough $code $f0]
    set start [kick $code $f0]
    set oscillation [oscillation $code $f0]
    set freq [dict get $oscillation freq]
    set ratio [expr {$freq / $f0}]
    set q_osc [expr {$::wavrel::pi * $freq / [dict get $start growth]}]
    set gain [expr {10 ** ([dict get $check gain_db] / 20.0)}]
    set isolation [expr {$through * [dict get $check q] / ($q_osc * $gain)}]
    figure ratio $ratio
    figure edges_expected [dict get $oscillation expected]
    figure edges_seen [dict get $oscillation seen]
    if {[dict get $oscillation expected] != [dict get $oscillation seen]} {
        error "wavrel: osc gave [dict get $oscillation seen] rising edges over [dict get $oscillation expected] periods of the oscillation"
    }

    set parameters [dict create \
        r_eff [dict get $line r_eff] c_fixed [dict get $line c_fixed] c_unit $c_unit \
        q_mid [dict get $check q] gain_db [dict get $check gain_db] \
        ratio $ratio q_osc $q_osc amplitude [expr {[dict get $oscillation swing] / 2.0}] \
        kick [expr {abs([dict get $start step])}] isolation [expr {min(1.0, $isolation)}]]
    dict for {name value} $parameters {
        figure model_$name $value
    }
    if {$q_osc <= 0} {
        error "wavrel: the calibration oscillation did not grow after the kick"
    }

    # the model against the transistors
    lassign [model_centres $parameters [list $code]] model_f0
    figure f0_agree_pct [expr {100.0 * ($model_f0 / $f0 - 1.0)}]

    # calibration logic around the model
    set result [wavrel::cosim::calibrate cal $parameters -input carrier]
    set chosen [dict get $result code]
    figure cal_code $chosen
    figure cal_fail [dict get $result fail]
    if {![dict get $result done]} {
        error "wavrel: the calibration logic did not finish around the model"
    }
    if {[dict get $result fail]} {
        error "wavrel: the calibration logic ended with fail at code $chosen"
    }
    figure cal_time_us [dict get $result elapsed_us]
    lassign [model_centres $parameters [list $chosen]] cal_f0
    figure cal_f0_khz [expr {$cal_f0 / 1e3}]
    figure cal_f0_error_pct [expr {100.0 * ($cal_f0 / 100e3 - 1.0)}]
}

if {[lindex $argv 0] eq "ac"} {
    wavrel::bench::main model::ac
} else {
    wavrel::bench::main model::main
}
