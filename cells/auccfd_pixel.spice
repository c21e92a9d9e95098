.subckt auccfd_pixel in vcal strobe dly1 dly0 thr4 thr3 thr2 thr1 thr0 hit arm
+ ib_pa ib_amp ib_disc ib_fb ib_dac vdd vss

* BLOCKS
xbias ib_pa ib_amp ib_disc vdd vss auccfd_bias
xinject in vcal strobe vdd vss auccfd_inject
xcsa in pa vdd vss ib_pa ib_fb arm auccfd_csa
xcfd pa dp dn vcm dly1 dly0 vdd vss auccfd_cfd
xpostamp dp dn zp zn vcm vdd vss ib_amp arm auccfd_postamp
xzcd zp zn arm hit vdd vss ib_disc auccfd_zcd
xarm pa arm thr4 thr3 thr2 thr1 thr0 ib_dac vdd vss ib_disc auccfd_arm

* WIRE LOADS
* Estimates for a 300 um pixel with the analog core in one corner; each group goes
* when its block is drawn and extracted. The filter and post-amplifier group has gone,
* since their extracted netlists hold their wiring.
* csa group
cw_in in vss 15f
cw_pa pa vss 25f
* discriminator group
cw_arm arm vss 20f
cw_hit hit vss 10f
cw_thr4 thr4 vss 15f
cw_thr3 thr3 vss 15f
cw_thr2 thr2 vss 15f
cw_thr1 thr1 vss 15f
cw_thr0 thr0 vss 15f
* bias group
cw_ib_pa ib_pa vss 30f
cw_ib_amp ib_amp vss 30f
cw_ib_disc ib_disc vss 30f

.ends auccfd_pixel
