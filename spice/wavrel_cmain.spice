.subckt wavrel_cmain a out inn vss

* c1: 8 x 2.06 pF, top plate on a, bottom plate on out
xc1_1 a out cap_cmim w=37u l=37u $ 8 equal units, for a common centroid with c2
xc1_2 a out cap_cmim w=37u l=37u
xc1_3 a out cap_cmim w=37u l=37u
xc1_4 a out cap_cmim w=37u l=37u
xc1_5 a out cap_cmim w=37u l=37u
xc1_6 a out cap_cmim w=37u l=37u
xc1_7 a out cap_cmim w=37u l=37u
xc1_8 a out cap_cmim w=37u l=37u

* c2: 8 x 2.06 pF, top plate on inn, bottom plate on a
xc2_1 inn a cap_cmim w=37u l=37u $ top plate on inn, which takes only its small parasitic
xc2_2 inn a cap_cmim w=37u l=37u
xc2_3 inn a cap_cmim w=37u l=37u
xc2_4 inn a cap_cmim w=37u l=37u
xc2_5 inn a cap_cmim w=37u l=37u
xc2_6 inn a cap_cmim w=37u l=37u
xc2_7 inn a cap_cmim w=37u l=37u
xc2_8 inn a cap_cmim w=37u l=37u

.ends wavrel_cmain
