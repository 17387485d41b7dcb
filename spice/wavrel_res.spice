.subckt wavrel_res vdd in a inn inp out vcm osc_en q1 q0 ibias vss

* osc_en inverse
xmp_en osc_enb osc_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn_en osc_enb osc_en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* r1a, 8 x 72.9k rhigh; the 1k source makes up the rest of 584k
xr1a1 in r1a_1 vss rhigh w=2u l=102.77u $ long, so its own noise stays low against r1b
xr1a2 r1a_1 r1a_2 vss rhigh w=2u l=102.77u
xr1a3 r1a_2 r1a_3 vss rhigh w=2u l=102.77u
xr1a4 r1a_3 r1a_4 vss rhigh w=2u l=102.77u
xr1a5 r1a_4 r1a_5 vss rhigh w=2u l=102.77u
xr1a6 r1a_5 r1a_6 vss rhigh w=2u l=102.77u
xr1a7 r1a_6 r1a_7 vss rhigh w=2u l=102.77u
xr1a8 r1a_7 r1a_x vss rhigh w=2u l=102.77u

* input isolation while osc_en is high
xmiso_s a osc_enb r1a_x vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ron 1 to 5k at ss_cold, under 1% of r1a
xmiso_g r1a_x osc_en vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shunt: carrier 60 dB down at a

* r1b, four 13.6k units in series-parallel, as wide as the r2 units
xr1b1 a r1b_m vss rhigh w=2u l=19.09u $ four units halve the mismatch of one
xr1b2 a r1b_m vss rhigh w=2u l=19.09u
xr1b3 r1b_m vcm vss rhigh w=2u l=19.09u
xr1b4 r1b_m vcm vss rhigh w=2u l=19.09u

* r2, 16 units of 13.25k
xr2_1 out r2_1 vss rhigh w=2u l=18.59u
xr2_2 r2_1 r2_2 vss rhigh w=2u l=18.59u
xr2_3 r2_2 r2_3 vss rhigh w=2u l=18.59u
xr2_4 r2_3 r2_4 vss rhigh w=2u l=18.59u
xr2_5 r2_4 r2_5 vss rhigh w=2u l=18.59u
xr2_6 r2_5 r2_6 vss rhigh w=2u l=18.59u
xr2_7 r2_6 r2_7 vss rhigh w=2u l=18.59u
xr2_8 r2_7 r2_8 vss rhigh w=2u l=18.59u
xr2_9 r2_8 r2_9 vss rhigh w=2u l=18.59u
xr2_10 r2_9 r2_10 vss rhigh w=2u l=18.59u
xr2_11 r2_10 r2_11 vss rhigh w=2u l=18.59u
xr2_12 r2_11 r2_12 vss rhigh w=2u l=18.59u
xr2_13 r2_12 r2_13 vss rhigh w=2u l=18.59u
xr2_14 r2_13 r2_14 vss rhigh w=2u l=18.59u
xr2_15 r2_14 r2_15 vss rhigh w=2u l=18.59u
xr2_16 r2_15 inn vss rhigh w=2u l=18.59u

* ra, 2 units of 3k rppd
xra1 inp ra_1 vss rppd w=4u l=46.03u $ 4u wide for matching, and 46.03u keeps 3k with the contacts
xra2 ra_1 vcm vss rppd w=4u l=46.03u

* rb main part, 4 units
xrb1 out rb_1 vss rppd w=4u l=46.03u
xrb2 rb_1 rb_2 vss rppd w=4u l=46.03u
xrb3 rb_2 rb_3 vss rppd w=4u l=46.03u
xrb4 rb_3 rb_k vss rppd w=4u l=46.03u

* rb segment shorted by the k switch, 15 units and 2.25k
xrk1 rb_k rk_1 vss rppd w=4u l=46.03u
xrk2 rk_1 rk_2 vss rppd w=4u l=46.03u
xrk3 rk_2 rk_3 vss rppd w=4u l=46.03u
xrk4 rk_3 rk_4 vss rppd w=4u l=46.03u
xrk5 rk_4 rk_5 vss rppd w=4u l=46.03u
xrk6 rk_5 rk_6 vss rppd w=4u l=46.03u
xrk7 rk_6 rk_7 vss rppd w=4u l=46.03u
xrk8 rk_7 rk_8 vss rppd w=4u l=46.03u
xrk9 rk_8 rk_9 vss rppd w=4u l=46.03u
xrk10 rk_9 rk_10 vss rppd w=4u l=46.03u
xrk11 rk_10 rk_11 vss rppd w=4u l=46.03u
xrk12 rk_11 rk_12 vss rppd w=4u l=46.03u
xrk13 rk_12 rk_13 vss rppd w=4u l=46.03u
xrk14 rk_13 rk_14 vss rppd w=4u l=46.03u
xrk15 rk_14 rk_15 vss rppd w=4u l=46.03u
xrk16 rk_15 rb_q vss rppd w=4u l=34.45u $ partial unit, 2.25k at the width of the others

* q trim segments near inp; q1 shorts 1.5k, q0 shorts 0.75k
xrq1 rb_q rb_q0 vss rppd w=4u l=22.88u
xrq0 rb_q0 inp vss rppd w=4u l=11.30u
xmq1 rb_q q1 rb_q0 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ ron about 80 ohm at tt, 0.5% of q
xmq0 rb_q0 q0 inp vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* k switch
* the replica current is sourced into k_gate and sunk again from k_mid by matched mirrors,
* because no dc current may enter the divider.
xmk_pass kb osc_en ibias vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk_release kb osc_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk_ref kb kb vdd vdd sg13_lv_pmos w=9.6u l=2u as=3.264p ad=3.264p ps=19.88u pd=19.88u $ 4.8 source widths: about 0.6 uA to the replica at ss_cold
xmk_source k_gate kb vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk_copy k_nd kb vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk_nd k_nd k_nd vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk_sink k_mid k_nd vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk_rep k_gate k_gate k_mid vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ replica of each channel, source on the shared node
xmk_feed k_fb kb vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ feeds the vgs reference from kb, so it runs only while osc_en is high
xmk_vgs k_fb k_vgs vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ weak inversion: vgs 0.32 V at ss_cold, 0.14 V at ff_hot
xmk_follow kb k_fb k_vgs vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrk_vgs1 k_vgs rk_vgs1 vss rppd w=0.5u l=90u $ 185k in all: 1.6 uA at ss_cold against 1.06 uA of ibias
xrk_vgs2 rk_vgs1 rk_vgs2 vss rppd w=0.5u l=90u
xrk_vgs3 rk_vgs2 rk_vgs3 vss rppd w=0.5u l=90u
xrk_vgs4 rk_vgs3 vss vss rppd w=0.5u l=90u
xmk_fb_off k_fb osc_enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ k_fb would float while the feed is off and let the follower leak from vdd
xmk_off k_gate osc_enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk_tie k_mid osc_enb vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk_a rb_k k_gate k_mid vss sg13_lv_nmos w=8.5u l=1u ng=2 as=2.89p ad=1.615p ps=18.36u pd=9.26u $ 2.1 replica widths: pair about 64k at ss_cold, q near -12 with r1a open, so a slow mismatch sample still builds up
xmk_b rb_q k_gate k_mid vss sg13_lv_nmos w=8.5u l=1u ng=2 as=2.89p ad=1.615p ps=18.36u pd=9.26u

.ends wavrel_res
