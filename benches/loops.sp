loops: offset loop of the post-amplifier and leakage servo of the preamplifier
.param ileak=0 vsac=0 isac=0 vdiff=0
.include benches/cells.inc

.include benches/supply.inc

* SENSOR
csensor in 0 200f
ileak 0 in dc {ileak}

* PREAMPLIFIER, SERVO BROKEN AT ITS SENSE INPUT
* Middlebrook's double injection between pa and the integrator
xcore in pa sense vgf vdd 0 ib_pa ib_fb 0 auccfd_csa_core
xfeedback in pa vgf 0 auccfd_csa_feedback
vsprobe pa sense dc 0 ac {vsac}
isprobe 0 sense dc 0 ac {isac}
.include benches/loads.inc

* POST-AMPLIFIER WITH ITS OWN DIFFERENTIAL DRIVE
* a second post-amplifier, driven through 1 kohm around vcm and loaded by a discriminator
vdrivep drivep vcm2 dc 0 ac {vdiff / 2}
vdriven driven vcm2 dc 0 ac {-vdiff / 2}
rdrivep drivep dp2 1k
rdriven driven dn2 1k
xpostamp2 dp2 dn2 zp2 zn2 vcm2 vdd 0 ib_amp arm2 auccfd_postamp
xzcd2 zp2 zn2 arm2 hit2 vdd 0 ib_disc auccfd_zcd
rarm2 arm2 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OFFSET LOOP
* The forward path is DC coupled and flat to tens of MHz, so its gain at 10 MHz stands
* for the open-loop gain and the loop gain is T = A / Acl - 1.
alterparam vdiff=1
reset
save v(zp2) v(zn2) v(dp2) v(dn2)
ac dec 20 1m 10meg
let closed = (v(zp2) - v(zn2)) / (v(dp2) - v(dn2))
let last = length(closed) - 1
let forward = mag(closed[last])
let loop = forward / closed - 1
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loops_offset.txt loop_re loop_im
destroy all
alterparam vdiff=0

* SERVO LOOP AT EACH LEAKAGE
foreach leak 0 7 70 300 700
  let leak_amps = $leak * 1e-9
  alterparam ileak = $&leak_amps
  alterparam vsac=1
  alterparam isac=0
  reset
  save v(pa) v(sense) vsprobe#branch
  ac dec 20 1 1g
  let tv = -v(pa) / v(sense)
  set tvplot = $curplot
  alterparam vsac=0
  alterparam isac=1
  reset
  save v(pa) v(sense) vsprobe#branch
  ac dec 20 1 1g
  let ti = -i(vsprobe) / (i(vsprobe) + 1)
  let loop = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata loops_servo_{$leak}na.txt loop_re loop_im
  destroy all
end
.endc
.end
