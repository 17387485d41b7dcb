wavrel_ota open loop with the section load

.include $ROOT/spice/wavrel_bias.spice

vsup vdd 0 dc {vdd}
vcm vcm 0 dc {vdd/3}

* bias block, its other outputs returned to vdd
xbias vdd 0 ibias ibias_vcm ibias_sq ibias_k wavrel_bias
vvcm ibias_vcm vdd 0
vsq ibias_sq vdd 0
vk ibias_k vdd 0

xdut vdd 0 vcm inn out ibias wavrel_ota

* section load: adc, c1 to node a, r1b to signal ground, r2 back to inn
cadc out 0 5p
c1 out a 30p
r1b a vcm 13.6k
r2 out inn 212k

* loop closed for the operating point only, inn driven for ac
lbreak out inn 1e12
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1

* .meas alone saves no vector for vdb and vp
.save v(out)
.ac dec 40 10 1g

* out/inn is the loop gain with its sign flipped, so its phase at unity is the margin
.meas ac dc_gain_db find vdb(out) at=10
.meas ac ugf when vdb(out)=0 cross=last
.meas ac ugf_mhz param='ugf/1e6'
.meas ac phase_ugf find vp(out) when vdb(out)=0 cross=last
.meas ac pm_deg param='phase_ugf*180/3.14159265'

.end
