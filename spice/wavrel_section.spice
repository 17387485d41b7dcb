.subckt wavrel_section in out vcm vdd vss ibias ibias_k trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 q1 q0 osc_en

xota vdd vss inp inn out ibias wavrel_ota
xres vdd in a inn inp out vcm osc_en q1 q0 ibias_k vss wavrel_res
xcmain a out inn vss wavrel_cmain
xtrim a out inn trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss wavrel_trim

* estimated wire loads
xw_in in vss cparasitic c=20f
xw_a a vss cparasitic c=60f
xw_inn inn vss cparasitic c=30f $ short run from the capacitor tops to the ota input
xw_inp inp vss cparasitic c=20f
xw_out out vss cparasitic c=150f $ the output also runs to the pin and the squarer
xw_out_inn out inn cparasitic c=2f $ budget 10 fF: q falls about 2% per 10 fF here at ss_cold

.ends wavrel_section
