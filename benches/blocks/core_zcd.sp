zero-crossing discriminator delay, drawn core
.include ../../cells/auccfd_zcd.spice
.include ../../cells/auccfd_bias.spice

.param cm = {vdd-0.35}
.param under = 0.105
.param slope = 0.1e9
.param lobe = 0.15
.param tstart = 1n
.param tpeak = {tstart+1.2n}
.param tcross = {tpeak+0.3n+under/slope}
.param tlobe = {tcross+lobe/slope}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias 0 ib_disc 10u
rbias ib_disc 0 10meg
xbias ib_pa ib_amp ib_disc vdd 0 auccfd_bias
ipa 0 ib_pa 10u
iamp 0 ib_amp 10u

* POST-AMPLIFIER STAND-IN
* The 2 fC shape of the discriminator bench: 105 mV of underdrive, returning at 0.1 V/ns.
vdiff sd 0 pwl(0 0 {tstart} 0 {tpeak} {under} {tpeak+0.3n} {under} {tcross} 0 {tlobe} {-lobe} {tlobe+40n} 0)
vcm scm 0 {cm}
esp sp scm sd 0 0.5
esn sn scm sd 0 -0.5
rsp sp zp 15k
rsn sn zn 15k

* ARM
varm armsrc 0 pwl(0 0 0.5n 0 0.7n {vdd})
rarm armsrc arm 1k

xdut zp zn arm hit vdd 0 ib_disc auccfd_zcd

* LOAD
chit hit 0 20f
xload out_b hit vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(sd) v(hit)
op
let half = v(vdd)/2
set vhalf = $&half
tran 5p 8n
meas tran tz when v(sd)=0 fall=last
meas tran th when v(hit)=$vhalf rise=1
let delay = (th-tz)*1e12
echo "delay_ps = $&delay"
.endc
.end
