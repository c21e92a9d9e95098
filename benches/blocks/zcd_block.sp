zcd block testbench
.include ../../cells/auccfd_zcd.spice
.include ../../cells/auccfd_bias.spice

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

.control
set num_threads=1
save v(vdd) v(sd) v(zp) v(zn) v(hit) v(xdut.cmp) i(vzcd)

* CURRENT
op
let half = v(vdd)/2
set vhalf = $&half
let lowcm = v(vdd)-0.45
let nomcm = v(vdd)-0.35
set lowcm = $&lowcm
set nomcm = $&nomcm
let izcd = -i(vzcd)*1e6
echo "zcd_current_ua = $&izcd"

* THRESHOLD
dc vdiff -0.08 0.08 0.0005
meas dc thr_up when v(xdut.cmp)=$vhalf rise=1
let thr_mv = thr_up*1000
echo "threshold_mv = $&thr_mv"
let below = thr_up-0.005
set below = $&below
dc vdiff 0.08 -0.08 -0.0005
meas dc thr_down when v(xdut.cmp)=$vhalf fall=1
let ret_mv = thr_down*1000
echo "return_mv = $&ret_mv"

* SMALL AND LARGE CHARGE
tran 5p 8n
meas tran tz0 when v(sd)=0 fall=last
meas tran th0 when v(hit)=$vhalf rise=1
let delay_small = (th0-tz0)*1e12
echo "delay_small_ps = $&delay_small"
set dsmall = $&delay_small

alterparam under = 0.35
alterparam slope = 1e9
alterparam lobe = 0.4
reset
tran 5p 8n
meas tran tz1 when v(sd)=0 fall=last
meas tran th1 when v(hit)=$vhalf rise=1
let delay_large = (th1-tz1)*1e12
let delay_diff = delay_large - $dsmall
echo "delay_large_ps = $&delay_large"
echo "delay_difference_ps = $&delay_diff"

* SMALL CHARGE AT THE LOW INPUT COMMON MODE
alterparam under = 0.105
alterparam slope = 0.1e9
alterparam lobe = 0.15
alterparam cm = $lowcm
reset
tran 5p 8n
meas tran tz2 when v(sd)=0 fall=last
meas tran th2 when v(hit)=$vhalf rise=1
let delay_lowcm = (th2-tz2)*1e12
echo "delay_small_low_cm_ps = $&delay_lowcm"

* ARM LOW
alterparam cm = $nomcm
alterparam under = 0.35
alterparam slope = 1e9
alterparam lobe = 0.4
alterparam armlevel = 0
reset
tran 5p 8n
let peak = vecmax(v(hit))
let hits = peak gt $vhalf
echo "hit_with_arm_low = $&hits"

* UNDERDRIVE NEAR THE THRESHOLD
alterparam armlevel = 1
alterparam slope = 0.1e9
alterparam lobe = 0.15
alterparam under = $below
reset
tran 5p 8n
let peak = vecmax(v(hit))
let hits = peak gt $vhalf
echo "hit_5mv_below_threshold = $&hits"

* SMALLEST UNDERDRIVE THAT FIRES
* the 2 fC lobe with a smaller peak, judged on the peak of hit after a fresh start
set lo = $below
set hi = 0.105
repeat 7
  let mid = ($lo + $hi)/2
  set utry = $&mid
  alterparam under = $utry
  reset
  tran 5p 8n
  let peak = vecmax(v(hit))
  if peak > $vhalf
    set hi = $utry
  else
    set lo = $utry
  end
end
let fire_mv = ($lo + $hi)/2*1000
echo "smallest_firing_underdrive_mv = $&fire_mv"
.endc
.end
