zcd timing testbench: delays, arm gating and the smallest underdrive that fires
.include ../../cells/auccfd_zcd.spice
.include ../../cells/auccfd_bias.spice
.include zcd_stand_in.inc

.control
set num_threads=1
save v(vdd) v(sd) v(zp) v(zn) v(hit) v(xdut.cmp)

* LEVELS
op
let half = v(vdd)/2
set vhalf = $&half
let lowcm = v(vdd)-0.45
let nomcm = v(vdd)-0.35
set lowcm = $&lowcm
set nomcm = $&nomcm

* THRESHOLD, FOR THE UNDERDRIVE CASES
dc vdiff -0.08 0.08 0.0005
meas dc thr_up when v(xdut.cmp)=$vhalf rise=1
let below = thr_up-0.005
set below = $&below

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
