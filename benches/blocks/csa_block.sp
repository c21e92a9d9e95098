csa block: gain, linearity, rise, reset, noise and supply current

.include ../../cells/auccfd_csa.spice
.include ../../cells/auccfd_bias.spice
.include ../../cells/auccfd_inject.spice

.param ileak=0 qt=0 qi=0 tsig=3n ton=1 toff=1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ipa 0 ib_pa 10u
rpa ib_pa 0 10meg
ifb 0 ib_fb 0.1u
rfb ib_fb 0 10meg
xbias ib_pa ib_amp ib_disc vdd 0 auccfd_bias
vamp ib_amp 0 0
vdisc ib_disc 0 0

* SENSOR
* Triangular charge starts at 1 ns, the short charge lasts 100 ps
cdet in 0 200f
ileak 0 in {ileak}
isig 0 in pwl(0 0 1n 0 1.01n {2*qt/tsig} {1n+tsig} 0) ac 1
ipulse 0 in pwl(0 0 1n 0 1.01n {qi/90p} 1.1n {qi/90p} 1.11n 0)

* INJECTION, IDLE
vcal vcal 0 0
vstrobe strobe_drive 0 0
rstrobe strobe_drive strobe 1k
xinject in vcal strobe vdd 0 auccfd_inject

* ARMING
* Stands in for the arming discriminator, high from ton to toff
varm arm_drive 0 pwl(0 0 {ton} 0 {ton + 200p} {vdd} {toff} {vdd} {toff + 200p} 0)
rarm arm_drive arm 1k

xcsa in pa vdd 0 ib_pa ib_fb arm auccfd_csa
xload pa 0 cap_cmim w=9.95u l=9.95u

.control
set num_threads=1

* OPERATING POINT
op
let pa_dc_mv = 1000*v(pa)
let in_dc_mv = 1000*v(in)
let idd_ua = -1e6*i(vdd)
echo "pa_dc_mv = $&pa_dc_mv"
echo "in_dc_mv = $&in_dc_mv"
echo "idd_ua = $&idd_ua"

* NOISE
noise v(pa) isig dec 20 10k 10g
setplot noise2
let vnoise_uv = 1e6*onoise_total
echo "vnoise_uv = $&vnoise_uv"
set vnoise_uv = "$&vnoise_uv"

alterparam ileak=700n
reset
op
let pa_dc700_mv = 1000*v(pa)
echo "pa_dc700_mv = $&pa_dc700_mv"
alterparam ileak=0
save v(pa)

* 2.4 FC FOR THE ENC SCALE
alterparam qt=2.4f
reset
tran 20p 12n
let drop = v(pa)[0] - vecmin(v(pa))
let uv_per_e = 1e6*drop*1.602177e-19/2.4e-15
let enc_e = $vnoise_uv/uv_per_e
echo "enc_e = $&enc_e"

* 20 FC
alterparam qt=20f
reset
tran 20p 12n
let drop20 = v(pa)[0] - vecmin(v(pa))
let gain20 = 1000*drop20/20
let pa_min20_mv = 1000*vecmin(v(pa))
echo "gain20_mv_fc = $&gain20"
set gain20 = "$&gain20"
echo "pa_min20_mv = $&pa_min20_mv"

* 2 FC, GAIN AND RESET
* tau_f is taken from the peak to the 1/e level on the way back
alterparam qt=2f
reset
tran 20p 600n
let base = v(pa)[0]
let drop2 = base - vecmin(v(pa))
let gain2 = 1000*drop2/2
echo "gain2_mv_fc = $&gain2"
set gain2 = "$&gain2"
let gain_diff_pct = 100*($gain20 - gain2)/gain2
echo "gain_diff_pct = $&gain_diff_pct"
let low = vecmin(v(pa)) + 1e-6
let back = base - drop2*exp(-1)
let tpeak = -1
let tback = -1
meas tran tpeak when v(pa)=$&low fall=1
meas tran tback when v(pa)=$&back rise=1
if tpeak > 0
  if tback > tpeak
    let tau_ns = 1e9*(tback - tpeak)
    echo "tau_ns = $&tau_ns"
  end
end

* 20 FC AT 700 NA, BASELINE AFTER THE PULSE
* The first run keeps arm low and gives the time over a 1 fC threshold, the second holds the servo over that time.
alterparam ileak=700n
alterparam qt=20f
reset
tran 100p 3u
let base = v(pa)[0]
let pa_late = -1
meas tran pa_late max v(pa) from=400n to=3u
if pa_late > 0
  let baseline_shift_mv = 1000*(pa_late - base)
  echo "baseline_shift_mv = $&baseline_shift_mv"
end
let level = base - 1e-3*$gain2
let tarm = -1
let tdisarm = -1
meas tran tarm when v(pa)=$&level fall=1
meas tran tdisarm when v(pa)=$&level rise=1
if tarm > 0
  if tdisarm > tarm
    let tot_ns = 1e9*(tdisarm - tarm)
    echo "tot_ns = $&tot_ns"
    alterparam ton=$&tarm
    alterparam toff=$&tdisarm
    reset
    tran 100p 3u
    let base = v(pa)[0]
    let offbase = abs(v(pa) - base)
    let residue = -1
    meas tran residue max offbase from=1.5u to=3u
    if residue >= 0
      let residue_mv = 1000*residue
      echo "residue_mv = $&residue_mv"
    end
    let pa_late = -1
    meas tran pa_late max v(pa) from=400n to=3u
    if pa_late > 0
      let held_shift_mv = 1000*(pa_late - base)
      echo "held_shift_mv = $&held_shift_mv"
    end
    alterparam ton=1
    alterparam toff=1
  end
end
alterparam ileak=0

* SHORT CHARGE, RISE
alterparam qt=0
alterparam qi=2f
reset
tran 5p 8n
let base = v(pa)[0]
let drop = base - vecmin(v(pa))
let v10 = base - 0.1*drop
let v90 = base - 0.9*drop
let t10 = -1
let t90 = -1
meas tran t10 when v(pa)=$&v10 fall=1
meas tran t90 when v(pa)=$&v90 fall=1
if t10 > 0
  if t90 > t10
    let rise_ns = 1e9*(t90 - t10)
    echo "rise_ns = $&rise_ns"
  end
end
.endc
.end
