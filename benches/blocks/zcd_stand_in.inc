* Discriminator alone behind a stand-in for the post-amplifier: a differential pulse about a
* common mode through 15k, about the second stage's 14.3k load, with arm and the hit load.
* Shared by the static bench (zcd_block) and the timing bench (zcd_timing).

.param cm = {vdd-0.35}
.param under = 0.105
.param slope = 0.1e9
.param lobe = 0.15
.param armlevel = 1
.param tstart = 1n
.param tpeak = {tstart+1.2n}
.param tcross = {tpeak+0.3n+under/slope}
.param tlobe = {tcross+lobe/slope}

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vzcd vddz 0 {vdd}
ibias 0 ib_disc 10u
rbias ib_disc 0 10meg
xbias ib_pa ib_amp ib_disc vdd 0 auccfd_bias
ipa 0 ib_pa 10u
iamp 0 ib_amp 10u

* POST-AMPLIFIER STAND-IN
vdiff sd 0 pwl(0 0 {tstart} 0 {tpeak} {under} {tpeak+0.3n} {under} {tcross} 0 {tlobe} {-lobe} {tlobe+40n} 0)
vcm scm 0 {cm}
esp sp scm sd 0 0.5
esn sn scm sd 0 -0.5
rsp sp zp 15k
rsn sn zn 15k

* ARM
varm armsrc 0 pwl(0 0 0.5n 0 0.7n {vdd*armlevel})
rarm armsrc arm 1k

xdut zp zn arm hit vddz 0 ib_disc auccfd_zcd

* LOAD
chit hit 0 20f
xload out_b hit vdd 0 sg13g2_inv_1
