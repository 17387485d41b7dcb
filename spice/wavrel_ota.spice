.subckt wavrel_ota vdd vss inp inn out ibias

* bias mirror
xmb ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 10 uA reference, two 5u fingers
xmt tail ibias vdd vdd sg13_lv_pmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u $ 5x reference for a 50 uA tail

* input pair
xm1 d1 inn tail tail sg13_lv_pmos w=480u l=1u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u $ weak inversion for gm, headroom at 0.36 V and low flicker
xm2 o1 inp tail tail sg13_lv_pmos w=480u l=1u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u $ matches xm1

* cascoded mirror load
* the drop across xrc biases the cascode gates without an extra branch.
* the cascode is needed because a plain nmos load gives a gain of only about 30
* at these drain voltages.
xrc d1 x1 vss rppd w=1u l=23u $ 6 kohm, about 0.15 V at 25 uA
xm3 s3 x1 vss vss sg13_lv_nmos w=80u l=4u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ long and wide for low flicker and vdsat
xm4 s4 x1 vss vss sg13_lv_nmos w=80u l=4u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ matches xm3
xm3c x1 d1 s3 vss sg13_lv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ low vgs leaves xm3 in saturation
xm4c o1 d1 s4 vss sg13_lv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ matches xm3c

* output stage
xm6 out o1 vss vss sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ width trades xm4c headroom at ff against gain at low output
xm7 out ibias vdd vdd sg13_lv_pmos w=100u l=1u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u $ 10x reference, 100 uA for a 6 to 8 uA peak load

* miller compensation
xrz o1 cz vss rppd w=1u l=8u $ about 2.1 kohm, left-half-plane zero near 13 MHz
xcc cz out cap_cmim w=80u l=80u $ 9.6 pF sets gbw near 10 MHz

.ends wavrel_ota
