* wavrel_ota, extracted by Magic
.subckt wavrel_ota vdd vss inp inn out ibias
X0 d1 inn tail tail sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 tail inp o1 tail sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X2 tail tail tail tail sg13_lv_pmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=1u pre_layout=0
X3 o1 d1 s4 vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X4 d1 x1 vss rppd w=1u l=24u
.ends
