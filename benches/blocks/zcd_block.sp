zcd block testbench: current, firing threshold and return point
.include ../../cells/auccfd_zcd.spice
.include ../../cells/auccfd_bias.spice
.include zcd_stand_in.inc

.control
set num_threads=1
save v(vdd) v(sd) v(zp) v(zn) v(hit) v(xdut.cmp) i(vzcd)

* CURRENT
op
let half = v(vdd)/2
set vhalf = $&half
let izcd = -i(vzcd)*1e6
echo "zcd_current_ua = $&izcd"

* THRESHOLD
dc vdiff -0.08 0.08 0.0005
meas dc thr_up when v(xdut.cmp)=$vhalf rise=1
let thr_mv = thr_up*1000
echo "threshold_mv = $&thr_mv"
dc vdiff 0.08 -0.08 -0.0005
meas dc thr_down when v(xdut.cmp)=$vhalf fall=1
let ret_mv = thr_down*1000
echo "return_mv = $&ret_mv"
.endc
.end
