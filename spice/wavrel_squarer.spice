.subckt wavrel_squarer vdd vss out vcm osc_en ibias osc

* enable
xenup enbar osc_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xendown enbar osc_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias
* while disabled, xgate opens and the bias sink pulls ibias down to vss, so the block draws
* no current from vdd. the sink leaves saturation then.
xgate ibias osc_en pbias vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes 5 uA with under 0.1 V drop at 1.08 V
xdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ four units at 5 uA
xrelease pbias osc_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtail tail pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two units, 2.5 uA

* input pair
xinref left vcm tail vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ weak inversion keeps the tail saturated at ss, small gate for the load on out
xinsig right out tail vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* loads with hysteresis
* the cross-coupled pair is 1.2 times the diodes, which puts the trip points about 5 mV either side
* of vcm. the hysteresis moves by about 0.4 mV per percent of this ratio, so the four devices
* must be matched and interdigitated.
xdiodeleft left left vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for matching
xdioderight right right vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcrossleft left right vss vss sg13_lv_nmos w=2.4u l=4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 1.2 diode widths
xcrossright right left vss vss sg13_lv_nmos w=2.4u l=4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* single-ended stage
xmirrorleft fold left vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmirrorright node right vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfoldd fold fold vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfold node fold vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clamps while disabled
xclampleft left enbar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclampright right enbar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclamptail tail enbar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclampfold fold osc_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclampnode node enbar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output, low while disabled
xinvup nodebar node vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvdown nodebar node vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnorup1 norstack enbar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair at twice the inverter
xnorup2 osc nodebar norstack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnordown1 osc nodebar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnordown2 osc enbar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends wavrel_squarer
