.subckt wavrel_bias vdd vss ibias_ota ibias_vcm ibias_sq ibias_k

* beta multiplier
* the ratio sits in the pmos pair, whose low dibl keeps the weak-inversion
* current close to n vt ln(4) / r. the nmos mirror is long to hold its ratio.
xmp1 pg pg vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ weak inversion at 10 uA
xmp2 ng pg pdeg pdeg sg13_lv_pmos w=320u l=1u ng=64 as=62.3p ad=60.8p ps=354.9u pd=344.3u $ 4x xmp1, own well
xr vdd pdeg vss rppd w=1u l=23u $ 6 kohm sets 10 uA at tt
xmna pg ng vss vss sg13_lv_nmos w=10u l=8u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ long for low gds
xmnb ng ng vss vss sg13_lv_nmos w=10u l=8u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* output sinks
xmo1 ibias_ota ng vss vss sg13_lv_nmos w=10u l=8u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 1x, 10 uA
xmo2 ibias_vcm ng vss vss sg13_lv_nmos w=5u l=8u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 0.5x, 5 uA
xmo3 ibias_sq ng vss vss sg13_lv_nmos w=5u l=8u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 0.5x, 5 uA
xmo4 ibias_k ng vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.2x, 2 uA for the k switch

* start-up
* a quarter copy of xmp1 holds st high while the core runs. below about 2.5 uA
* of core current the weak pull-down wins and xms3 injects into ng.
xmsd st vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-down, about 0.6 uA while the core runs
xms2 st pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 1/4 copy of xmp1 overrides xmsd
xms3 ng st vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small injector, off once st is high

.ends wavrel_bias
