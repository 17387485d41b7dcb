.subckt wavrel_ota vdd vss inp inn out ibias

* bias mirror
xmb ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 10 uA reference, two 5u fingers
xmt tail ibias vdd vdd sg13_lv_pmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u $ 5x reference for a 50 uA tail

* input pair
xm1 d1 inn tail tail sg13_lv_pmos w=480u l=1u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u $ weak inversion for gm, headroom at 0.36 V and low flicker
xm2 o1 inp tail tail sg13_lv_pmos w=480u l=1u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u

* mirror load
* no cascode: at 1.08 V its drain would sit at the vgs of xm6, whose vdsat must stay low for the
* output swing, and either the cascode or the mirror would fall into triode at ff_hot.
xm3 d1 d1 vss vss sg13_lv_nmos w=40u l=8u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ long for gain, 320 um2 for flicker
xm4 o1 d1 vss vss sg13_lv_nmos w=40u l=8u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* output stage
xm6 out o1 vss vss sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ wide, so vdsat stays below the bottom of a 400 mVpp swing at ff_hot
xm7 out ibias vdd vdd sg13_lv_pmos w=100u l=1u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u $ 10x reference, 100 uA for a 6 to 8 uA peak load

* miller compensation
xrz o1 cz vss rppd w=1u l=8u $ about 2.1 kohm, left-half-plane zero near 13 MHz
xcc cz out cap_cmim w=80u l=80u $ 9.6 pF sets gbw near 10 MHz

.ends wavrel_ota
