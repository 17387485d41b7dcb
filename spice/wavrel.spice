.subckt wavrel vdd vss in out vcm trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 q1 q0 osc_en osc

xbias vdd vss ibias_ota ibias_vcm ibias_sq ibias_k wavrel_bias
xvcm vdd vss vcm_core ibias_vcm wavrel_vcm
xsection in out vcm_core vdd vss ibias_ota ibias_k trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 q1 q0 osc_en wavrel_section
xsquarer vdd vss out vcm_core osc_en ibias_sq osc wavrel_squarer

* signal ground pin
* a load on the pin must not reach the buffer's loop, so the pin sits behind its own resistor
xrpin vcm_core vcm vss rppd w=1u l=38u $ about 10 kohm: 50 ns with the adc's 5 pF

* estimated wire loads
xw_vcm vcm_core vss cparasitic c=100f $ signal ground runs to every block
xw_pin vcm vss cparasitic c=20f
xw_ibias_ota ibias_ota vss cparasitic c=20f
xw_ibias_vcm ibias_vcm vss cparasitic c=20f
xw_ibias_sq ibias_sq vss cparasitic c=20f
xw_ibias_k ibias_k vss cparasitic c=20f
xw_osc osc vss cparasitic c=10f

.ends wavrel
