lappend auto_path [file join [file dirname [info script]] .. lib]
package require wavrel_bench
package require wavrel_sampler

namespace eval sampler {
    namespace import ::wavrel::bench::*

    # the adc's sampling capacitor and its two switches, which lie outside the ip
    variable capacitance 5p
    variable on_resistance 200
    variable edge 1e-9
    variable reset_edge 10e-9
    variable gap 10e-9

    # 48 conversions over 5 periods of the centre frequency, about 1 MS/s
    variable count 48
    variable cycles 5

    # conversions with the capacitor held on out, then switched, ahead of the record
    variable quiet 200
    variable settle 40

    # track phase search in ns, against the specification's thd limit
    variable shortest 20
    variable longest 900
    variable steps 6
    variable limit -50.0
}

# the whole circuit with the adc's capacitor in place of the static 5 pF load
proc sampler::circuit {source load} {
    set lines [split [frame $source] \n]
    set index [lsearch -glob $lines "cadc out 0 *"]
    if {$index < 0} {
        error "wavrel: the bench frame has no cadc load on out to replace"
    }
    lset lines $index $load
    return [join $lines \n]
}

# track from the start of each conversion, then hold, reset to the arrival level or the vcm pin and hold again
proc sampler::switched {period track arrival} {
    variable capacitance
    variable on_resistance
    variable edge
    variable reset_edge
    variable gap
    variable quiet

    set lines {}
    if {$track eq ""} {
        lappend lines "vtrack track 0 dc 1" "vreset reset 0 dc 0" "varrive arrive 0 dc 0"
    } else {
        set start [expr {$quiet * $period}]
        set reset_width [expr {$period - $track - 2.0 * $gap - $reset_edge}]
        if {$reset_width < 5.0 * $reset_edge} {
            error "wavrel: a track phase of $track s leaves no reset in a conversion of $period s"
        }

        # each switch turns at the middle of its control edge. the reset's slower edges never
        # reach out, since the track switch is open by then.
        lappend lines \
            [format "vtrack track 0 pulse(1 0 %.12g %g %g %.12g %.12g)" \
                [expr {$start + $track - $edge / 2.0}] $edge $edge [expr {$period - $track - $edge}] $period] \
            [format "vreset reset 0 pulse(0 1 %.12g %g %g %.12g %.12g)" \
                [expr {$start + $track + $gap - $reset_edge / 2.0}] $reset_edge $reset_edge $reset_width $period] \
            {*}[expr {$arrival eq "pin" ? {} : [list "varrive arrive 0 dc $arrival"]}]
    }
    lappend lines \
        "strack out hold track 0 adcswitch" \
        "sreset hold [expr {$arrival eq "pin" ? "vcm" : "arrive"}] reset 0 adcswitch" \
        "chold hold 0 $capacitance" \
        ".model adcswitch sw vt=0.5 vh=-0.25 ron=$on_resistance roff=1e12"
    return [join $lines \n]
}

# thd of the held samples of one run; an empty track keeps the capacitor connected
proc sampler::held_thd {name code amplitude freq period track arrival} {
    variable count
    variable cycles
    variable quiet
    variable settle
    variable gap

    set first [expr {$quiet + $settle}]
    set stop [expr {($first + $count) * $period}]
    set source [format "dc {vdd/3} sin({vdd/3} %.6g %.10g)" $amplitude $freq]
    set body [join [list \
        [circuit $source [switched $period $track $arrival]] \
        [pins $code] \
        [control_head] \
        "save v(hold)" \
        [format "tran 10n %.9g 0 50n" $stop] \
        "wrdata $name.txt v(hold)" \
        ".endc"] \n]
    run $name $body

    # read each sample halfway through the hold before the reset
    set offset [expr {$track eq "" ? 0.5 * $period : $track + $gap / 2.0}]
    set instants {}
    for {set index $first} {$index < $first + $count} {incr index} {
        lappend instants [expr {$index * $period + $offset}]
    }
    set data [wavrel::read_wrdata [file join [dir] $name.txt]]
    set samples [wavrel::held [wavrel::scale $data] [wavrel::column $data v(hold)] $instants]
    return [wavrel::sample_thd $samples $cycles]
}

proc sampler::attempt {name arrival code amplitude freq period track_ns} {
    set result [held_thd ${name}_$track_ns $code $amplitude $freq $period [expr {$track_ns * 1e-9}] $arrival]
    set thd [dict get $result thd_dbc]
    figure thd_${name}_${track_ns}ns_dbc $thd
    return $thd
}

proc sampler::main {} {
    variable count
    variable cycles
    variable shortest
    variable longest
    variable steps
    variable limit

    lassign [best_response] code response
    set f0 [dict get $response peak_freq]

    # 400 mVpp at the output; the conversion rate follows f0 to keep the record coherent
    set amplitude [expr {0.2 / [dict get $response peak_mag]}]
    set period [expr {round(1e12 * $cycles / ($count * $f0)) * 1e-12}]
    set freq [expr {$cycles / ($count * $period)}]
    figure rate_ksps [expr {1e-3 / $period}]

    set static [held_thd static $code $amplitude $freq $period "" ""]
    figure thd_static_dbc [dict get $static thd_dbc]
    figure held_static_vpp [expr {2.0 * [dict get $static fundamental]}]

    foreach {name arrival} {vcm {{vdd/3}} pin pin zero 0} {
        set search [wavrel::shortest_passing \
            [list sampler::attempt $name $arrival $code $amplitude $freq $period] \
            $shortest $longest $steps $limit]
        figure reached_$name [dict get $search met]
        if {[dict get $search met]} {
            figure track_min_${name}_ns [dict get $search shortest]
        }
        figure thd_${name}_best_dbc [dict get $search best_figure]
    }
}

wavrel::bench::main sampler::main
