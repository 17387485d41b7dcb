.subckt wavrel_ota vdd vss inp inn out ibias

* bias mirror
xmb ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 10 uA reference, two 5u fingers
xmt tail ibias vdd vdd sg13_lv_pmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u $ 5x reference for a 50 uA tail

* input pair
xm1 d1 inn tail tail sg13_lv_pmos w=480u l=1u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u $ weak inversion for gm, headroom at 0.36 V and low flicker
xm2 o1 inp tail tail sg13_lv_pmos w=480u l=1u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u

* mirror load, cascode on the output side only
* the drop across xrc biases the xm4c gate above x1 without an extra branch. a cascode on the
* diode side would share the diode's vgs with xm3 and leave one of the two in triode at ff_hot.
xrc d1 x1 vss rppd w=1u l=24u $ about 6.3 kohm: holds xm4 50 mV past vdsat at ss_cold and xm4c at ff_hot
xm3 x1 x1 vss vss sg13_lv_nmos w=30u l=2.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ moderate inversion, so vgs leaves room for xm4c at ff_hot
xm4 s4 x1 vss vss sg13_lv_nmos w=30u l=2.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xm4c o1 d1 s4 vss sg13_lv_nmos w=200u l=1u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u $ weak inversion, low vdsat

* output stage
xm6 out o1 vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ narrow, so o1 sits high enough for xm4c at ff_hot
xm7 out ibias vdd vdd sg13_lv_pmos w=100u l=1u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u $ 10x reference, 100 uA for a 6 to 8 uA peak load

* miller compensation
xrz o1 cz vss rppd w=1u l=10u $ about 2.6 kohm, well above 1/gm of xm6, for a left-half-plane zero near the ugf
xcc cz out cap_cmim w=80u l=80u $ 9.6 pF sets gbw near 10 MHz

.ends wavrel_ota
