power_split: idle supply current of each block, for the datasheet
.include cells/auccfd_csa.spice
.include cells/auccfd_cfd.spice
.include cells/auccfd_postamp.spice
.include cells/auccfd_zcd.spice
.include cells/auccfd_arm.spice
.include cells/auccfd_inject.spice
.include cells/auccfd_bias.spice
.include benches/supply.inc

* BLOCKS
* wired as in the pixel, each on its own ammeter from vdd
vcsa vdd vdd_csa 0
vcfd vdd vdd_cfd 0
vamp vdd vdd_amp 0
vzcd vdd vdd_zcd 0
varm vdd vdd_arm 0
vbias vdd vdd_bias 0
vinj vdd vdd_inj 0
xbias ib_pa ib_amp ib_disc vdd_bias 0 auccfd_bias
xinject in vcal strobe vdd_inj 0 auccfd_inject
xcsa in pa vdd_csa 0 ib_pa ib_fb arm auccfd_csa
xcfd pa dp dn vcm dly1 dly0 vdd_cfd 0 auccfd_cfd
xpostamp dp dn zp zn vcm vdd_amp 0 ib_amp arm auccfd_postamp
xzcd zp zn arm hit vdd_zcd 0 ib_disc auccfd_zcd
xarm pa arm thr4 thr3 thr2 thr1 thr0 ib_dac vdd_arm 0 ib_disc auccfd_arm
csensor in 0 200f
cw_in in 0 15f
cw_pa pa 0 25f
cw_arm arm 0 20f
chit hit 0 20f
.nodeset v(dp)={0.56 * vdd} v(dn)={0.56 * vdd} v(zp)={vdd - 0.42} v(zn)={vdd - 0.42}

* PINS
vcal vcal 0 0
vstrobe strobe 0 0
vdly1 dly1 0 0
vdly0 dly0 0 {vdd}
vthr4 thr4 0 {vdd}
vthr3 thr3 0 0
vthr2 thr2 0 0
vthr1 thr1 0 0
vthr0 thr0 0 0

.control
set num_threads=1
op
* each bench bias current is drawn from vdd by the block that sinks it
let csa_uw = (i(vcsa) + 10.1e-6) * v(vdd) * 1e6
let cfd_uw = i(vcfd) * v(vdd) * 1e6
let postamp_uw = (i(vamp) + 10e-6) * v(vdd) * 1e6
let zcd_uw = i(vzcd) * v(vdd) * 1e6
let arm_uw = (i(varm) + 0.1e-6) * v(vdd) * 1e6
let bias_uw = (i(vbias) + 10e-6) * v(vdd) * 1e6
let inject_uw = i(vinj) * v(vdd) * 1e6
let total_uw = csa_uw + cfd_uw + postamp_uw + zcd_uw + arm_uw + bias_uw + inject_uw
echo "csa_uw = $&csa_uw"
echo "cfd_uw = $&cfd_uw"
echo "postamp_uw = $&postamp_uw"
echo "zcd_uw = $&zcd_uw"
echo "arm_uw = $&arm_uw"
echo "bias_uw = $&bias_uw"
echo "inject_uw = $&inject_uw"
echo "total_uw = $&total_uw"
.endc
.end
