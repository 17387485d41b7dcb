wavrel_res divider and r2 ratios from dc currents

vsup vdd 0 {vdd}
vvcm vcm 0 0.4
vout out 0 0.6
vinp inp 0 0.418
vinn inn 0 0.45
va a 0 0.45
vin in 0 0.45
vibias ibias 0 0

* normal operation: q code 2'b10, calibration off
eq1 q1 0 vdd 0 1
eq0 q0 0 vdd 0 0
eosc_en osc_en 0 vdd 0 0

xdut vdd in a inn inp out vcm osc_en q1 q0 ibias 0 wavrel_res

* out feeds rb and r2; in sits at a, so r1a carries nothing
.dc vin 0.44 0.46 0.01
.meas dc i_r2 find i(vinn) at=0.45
.meas dc i_out find i(vout) at=0.45
.meas dc i_inp find i(vinp) at=0.45
.meas dc i_a find i(va) at=0.45
.meas dc rb_ra param='(0.6 - 0.418) / (-i_out - i_r2) * (-i_out - i_r2 - i_inp) / (0.418 - 0.4)'
.meas dc r2_r1b param='(0.6 - 0.45) / i_r2 * (-i_a) / (0.45 - 0.4)'
.end
