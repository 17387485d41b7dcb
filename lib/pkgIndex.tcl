package ifneeded wavrel_measure 1.0 [list source [file join $dir wavrel_measure.tcl]]
package ifneeded wavrel_bench 1.0 [list source [file join $dir wavrel_bench.tcl]]
