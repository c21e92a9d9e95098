* NEXT STAGES OF THE PREAMPLIFIER
* filter, post-amplifier, discriminators and arming as in the pixel, with its wire loads
vcal vcal 0 0
rstrobe strobe 0 1k
rdly1 dly1 0 1k
rdly0 dly0 vdd 1k
rthr4 thr4 vdd 1k
rthr3 thr3 0 1k
rthr2 thr2 0 1k
rthr1 thr1 0 1k
rthr0 thr0 0 1k
xinject in vcal strobe vdd 0 auccfd_inject
xcfd pa dp dn vcm dly1 dly0 vdd 0 auccfd_cfd
xpostamp dp dn zp zn vcm vdd 0 ib_amp arm auccfd_postamp
xzcd zp zn arm hit vdd 0 ib_disc auccfd_zcd
xarm pa arm thr4 thr3 thr2 thr1 thr0 ib_dac vdd 0 ib_disc auccfd_arm
xbias ib_pa ib_amp ib_disc vdd 0 auccfd_bias
cw_in in 0 15f
cw_pa pa 0 25f

* OPERATING POINT GUESS
.nodeset v(dp)={0.56 * vdd} v(dn)={0.56 * vdd} v(zp)={vdd - 0.42} v(zn)={vdd - 0.42}
.nodeset v(xpostamp.filt_p)={vdd - 0.42} v(xpostamp.filt_n)={vdd - 0.42}
.nodeset v(xpostamp.mid_p)={vdd - 0.36} v(xpostamp.mid_n)={vdd - 0.36}
