.subckt wavrel_section in out vcm vdd vss ibias ibias_k trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 q1 q0 osc_en

xota vdd vss inp inn out ibias wavrel_ota
xres vdd in a inn inp out vcm osc_en q1 q0 ibias_k vss wavrel_res
xcmain a out inn vss wavrel_cmain
xtrim a out inn trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss wavrel_trim

* routing between the drawn blocks, each block's own wiring is extracted
xw_in in vss cparasitic c=10f
xw_a a vss cparasitic c=20f $ c1, c2 and trim tops, about 150 um of metal3
xw_inn inn vss cparasitic c=10f
xw_inp inp vss cparasitic c=10f
xw_out out vss cparasitic c=40f $ also runs to the pin and the squarer
xw_out_inn out inn cparasitic c=1f $ budget 10 fF: q falls about 2% per 10 fF here at ss_cold

.ends wavrel_section
