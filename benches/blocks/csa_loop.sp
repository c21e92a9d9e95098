csa loops: preamplifier loop with the sensor, leakage servo loop

.include ../../cells/auccfd_csa.spice
.include ../../cells/auccfd_bias.spice
.include ../../cells/auccfd_inject.spice

.param ileak=0 vac=0 iac=0 vsac=0 isac=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ipa 0 ib_pa 10u
rpa ib_pa 0 10meg
ifb 0 ib_fb 0.1u
rfb ib_fb 0 10meg
xbias ib_pa ib_amp ib_disc vdd 0 auccfd_bias
vamp ib_amp 0 0
vdisc ib_disc 0 0

* SENSOR AND INJECTION
cdet in 0 200f
ileak 0 in {ileak}
vcal vcal 0 0
vstrobe strobe_drive 0 0
rstrobe strobe_drive strobe 1k
xinject in vcal strobe vdd 0 auccfd_inject

* CSA WITH TWO PROBES
* Middlebrook double injection. The preamplifier probe sits between the output devices
* and the feedback network with its load, the servo probe at the integrator's sense input.
xcore in pa_amp sense vgf vdd 0 ib_pa ib_fb 0 auccfd_csa_core
vprobe pa_amp pa dc 0 ac {vac}
iprobe 0 pa dc 0 ac {iac}
xfeedback in pa vgf 0 auccfd_csa_feedback
xload pa 0 cap_cmim w=9.95u l=9.95u
vsprobe pa sense dc 0 ac {vsac}
isprobe 0 sense dc 0 ac {isac}

.control
set num_threads=1

* PREAMPLIFIER LOOP
save v(pa) v(pa_amp) v(in) vprobe#branch
alterparam vac=1
reset
ac dec 40 1k 100g
let tv = -v(pa_amp)/v(pa)
set tvplot = $curplot
let beta = mag(v(in)/v(pa))
meas ac beta100 find beta at=100e6
* Input capacitance of the block alone, the sensor and the injection cell (210 fF) taken out
let cin_ff = 80*(1/beta100 - 1) - 210
echo "cin_ff = $&cin_ff"
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1k 100g
let ti = -i(vprobe)/(i(vprobe) + 1)
let tloop = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tdb = db(tloop)
let tph = 180*cph(tloop)/pi
meas ac t1meg_db find tdb at=1e6
let fu = -1
meas ac fu when tdb=0 fall=1
if fu > 0
  meas ac phu find tph at=$&fu
  let pm_deg = 180 + phu
  let ugf_ghz = fu/1e9
  echo "pm_deg = $&pm_deg"
  echo "ugf_ghz = $&ugf_ghz"
end
alterparam iac=0

* SERVO LOOP AT EACH LEAKAGE
save v(pa) v(sense) vsprobe#branch
set servo_min = 999
foreach leak 0 7n 70n 300n 700n
  alterparam ileak=$leak
  alterparam vsac=1
  alterparam isac=0
  reset
  ac dec 20 1 1g
  let tv = -v(pa)/v(sense)
  set tvplot = $curplot
  alterparam vsac=0
  alterparam isac=1
  reset
  ac dec 20 1 1g
  let ti = -i(vsprobe)/(i(vsprobe) + 1)
  let tloop = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180*cph(tloop)/pi
  let fs = -1
  let peak_db = vecmax(tdb)
  if peak_db > 0
    meas ac fs when tdb=0 fall=1
  end
  if fs > 0
    meas ac phs find tph at=$&fs
    let pms = 180 + phs
    let fs_khz = fs/1e3
    echo "servo_pm_deg_$leak = $&pms"
    echo "servo_fc_khz_$leak = $&fs_khz"
    if pms < $servo_min
      set servo_min = "$&pms"
    end
  else
    echo "servo_peak_gain_db_$leak = $&peak_db"
  end
end
if $servo_min < 999
  echo "servo_pm_deg = $servo_min"
end
.endc
.end
