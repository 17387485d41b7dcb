wavrel supply current at rest
.include ../spice/wavrel_section.spice
.include ../spice/wavrel.spice

vsup vdd 0 pwl(0 0 10u {vdd})
esrc src 0 vdd 0 0.333333
rsrc src in 1k
cadc out 0 5p

* nominal trim code 89, q code 2'b10, calibration off
etrim7 trim7 0 vdd 0 0
etrim6 trim6 0 vdd 0 1
etrim5 trim5 0 vdd 0 0
etrim4 trim4 0 vdd 0 1
etrim3 trim3 0 vdd 0 1
etrim2 trim2 0 vdd 0 0
etrim1 trim1 0 vdd 0 0
etrim0 trim0 0 vdd 0 1
eq1 q1 0 vdd 0 1
eq0 q0 0 vdd 0 0
eosc_en osc_en 0 vdd 0 0

xdut vdd 0 in out vcm trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 q1 q0 osc_en osc wavrel

.tran 100n 200u uic
.meas tran idd_avg avg i(vsup) from=150u to=200u
.meas tran idd_ua param='-idd_avg*1e6'
.end
