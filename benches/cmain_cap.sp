wavrel_cmain plate capacitances at 100 kHz

* out driven, a and inn held at ac ground
vout out 0 dc 0.4 ac 1
va a 0 dc 0.4
vinn inn 0 dc 0.4
xdut a out inn 0 wavrel_cmain

* second copy with inn driven, for c2
vout2 out2 0 dc 0.4
va2 a2 0 dc 0.4
vinn2 inn2 0 dc 0.4 ac 1
xdut2 a2 out2 inn2 0 wavrel_cmain

* source currents as voltages, since .meas reads no complex current
hinn sense_inn 0 vinn 1
ha sense_a 0 va 1
ha2 sense_a2 0 va2 1

.save v(sense_inn) v(sense_a) v(sense_a2)
.ac lin 3 90k 110k

* the imaginary part of the current over omega is the capacitance
.meas ac i_inn find vi(sense_inn) at=100k
.meas ac i_a find vi(sense_a) at=100k
.meas ac i_a2 find vi(sense_a2) at=100k
.meas ac out_inn_ff param='abs(i_inn) / (2 * 3.14159265 * 100e3) * 1e15'
.meas ac c1_pf param='abs(i_a) / (2 * 3.14159265 * 100e3) * 1e12'
.meas ac c2_pf param='abs(i_a2) / (2 * 3.14159265 * 100e3) * 1e12'

.end
