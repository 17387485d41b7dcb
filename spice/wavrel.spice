.subckt wavrel vdd vss in out trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 q1 q0 osc_en osc

xbias vdd vss ibias_ota ibias_vcm ibias_sq ibias_k wavrel_bias
xvcm vdd vss vcm ibias_vcm wavrel_vcm
xsection in out vcm vdd vss ibias_ota ibias_k trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 q1 q0 osc_en wavrel_section
xsquarer vdd vss out vcm osc_en ibias_sq osc wavrel_squarer

* estimated wire loads
xw_vcm vcm vss cparasitic c=100f $ signal ground runs to every block
xw_ibias_ota ibias_ota vss cparasitic c=20f
xw_ibias_vcm ibias_vcm vss cparasitic c=20f
xw_ibias_sq ibias_sq vss cparasitic c=20f
xw_ibias_k ibias_k vss cparasitic c=20f
xw_osc osc vss cparasitic c=10f

.ends wavrel
