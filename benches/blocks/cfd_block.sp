cfd filter and post-amplifier bench
.include ../../cells/auccfd_cfd.spice
.include ../../cells/auccfd_postamp.spice
.include ../../cells/auccfd_bias.spice
.param q=2f tq=3n t0=1n code1=1 code0=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias ib_pa ib_amp ib_disc vdd 0 auccfd_bias
ibpa 0 ib_pa dc 10u
rbpa ib_pa 0 10meg
ibamp 0 ib_amp dc 10u
rbamp ib_amp 0 10meg
ibdisc 0 ib_disc dc 10u
rbdisc ib_disc 0 10meg

* PREAMPLIFIER STAND-IN
* Triangular sensor current on 80 fF and 1.2 Mohm, inverted around vdd - 0.45 V, then 0.25 ns
* and 1 kohm out. Its resistors are noiseless so the noise run shows the filter and amplifier only.
isen 0 vint dc 0 ac 1 pwl(0 0 {t0} 0 {t0+1p} {2*q/tq} {t0+tq} 0)
cint vint 0 80f
rint vint 0 1.2meg noisy=0
einv inv 0 vol='vdd-0.45-v(vint)'
rrise inv rise 1k noisy=0
crise rise 0 250f
ebuf buf 0 rise 0 1
rout buf pa 1k noisy=0

* DELAY CODE
vdly1 dly1src 0 dc {code1*vdd}
vdly0 dly0src 0 dc {code0*vdd}
rdly1 dly1src dly1 1k
rdly0 dly0src dly0 1k

* DEVICES UNDER TEST
xcfd pa dp dn vcm dly1 dly0 vdd 0 auccfd_cfd
xamp dp dn zp zn vcm vdd 0 ib_amp 0 auccfd_postamp
* zero-crossing discriminator input, 30 fF
xloadp zp 0 cap_cmim w=4.4u l=4.4u
xloadn zn 0 cap_cmim w=4.4u l=4.4u

* Gmin and source stepping fail at ss_cold, so the operating point starts with the inputs near vcm.
.nodeset v(dp)=0.65 v(dn)=0.65 v(vcm)=0.65

.control
set num_threads=1
save v(pa) v(buf) v(dp) v(dn) v(zp) v(zn) v(vcm)

* OPERATING POINT
op
let zcm=(v(zp)+v(zn))/2
let zoff=1000*(v(zp)-v(zn))
let dcm=(v(dp)+v(dn))/2
let doff=1000*(v(dp)-v(dn))
echo "vcm = $&v(vcm)"
echo "pa_dc = $&v(pa)"
echo "dp_dc = $&v(dp)"
echo "dn_dc = $&v(dn)"
echo "dpdn_offset_mv = $&doff"
echo "z_cm = $&zcm"
echo "z_offset_mv = $&zoff"

* CROSSING AGAINST CHARGE
* Crossings are taken after t0 + 1.5 ns, past the underdrive peak.
set idx = 0
set tmin = 1e3
set tmax = -1e3
set count = 0
foreach qq 2f 2.4f 3f 5f 10f 20f
  alterparam q=$qq
  reset
  tran 10p 12n 0 20p
  let d=v(dp)-v(dn)
  let z=v(zp)-v(zn)
  let dd=deriv(d)
  let dz=deriv(z)
  meas tran dbase find d at=0.9n
  meas tran zbase find z at=0.9n
  meas tran dpeak max d from=1n to=6n
  meas tran zpeak max z from=1n to=6n
  meas tran tdz when d=dbase fall=1 td=2.5n
  meas tran tzz when z=0 fall=1 td=2.5n
  meas tran dslope find dd when d=dbase fall=1 td=2.5n
  meas tran zslope find dz when z=0 fall=1 td=2.5n
  let tcd=(tdz-1n)*1e9
  let tcz=(tzz-1n)*1e9
  let und=(dpeak-dbase)*1000
  let unz=(zpeak-zbase)*1000
  let sd=-dslope*1e-6
  let sz=-zslope*1e-6
  let lo=(tcz + $tmin - abs(tcz - $tmin))/2
  let hi=(tcz + $tmax + abs(tcz - $tmax))/2
  set tmin = "$&lo"
  set tmax = "$&hi"
  let counted=$count + 1 + 0*tcz
  set count = "$&counted"
  echo "crossing_dpdn_ns_$qq = $&tcd"
  echo "crossing_z_ns_$qq = $&tcz"
  if $idx = 0
    echo "crossing_2fc_ns = $&tcz"
    echo "underdrive_2fc_mv = $&und"
    echo "underdrive_z_2fc_mv = $&unz"
  end
  if $idx = 1
    echo "crossing_dpdn_2p4fc_ns = $&tcd"
    echo "slope_2p4fc_mv_ns = $&sd"
    echo "slope_z_2p4fc_mv_ns = $&sz"
  end
  if $idx = 5
    echo "crossing_20fc_ns = $&tcz"
  end
  let next=$idx + 1
  set idx = "$&next"
end
* the walk is printed only when every charge gave a crossing
if $count = 6
  let walk=($tmax - $tmin)*1000
  echo "crossing_walk_ps = $&walk"
end

* CROSSING AGAINST DELAY CODE AT 2.4 FC
alterparam q=2.4f
foreach code 0 1 2 3
  if $code = 0
    alterparam code1=0
    alterparam code0=0
  end
  if $code = 1
    alterparam code1=0
    alterparam code0=1
  end
  if $code = 2
    alterparam code1=1
    alterparam code0=0
  end
  if $code = 3
    alterparam code1=1
    alterparam code0=1
  end
  reset
  tran 10p 12n 0 20p
  let z=v(zp)-v(zn)
  meas tran tzz when z=0 fall=1 td=2.5n
  let tcz=(tzz-1n)*1e9
  echo "crossing_ns_code$code = $&tcz"
end

* NOISE AT THE FILTER OUTPUT
alterparam code1=1
alterparam code0=0
reset
ac dec 10 1meg 1g
let a=mag((v(zp)-v(zn))/(v(dp)-v(dn)))
meas ac gain find a at=10meg
* load on pa, from the current through the stand-in's output resistor
let ypa=(v(buf)-v(pa))/1k/v(pa)
let cpa=imag(ypa)/(2*pi*frequency)*1e15
meas ac cin_1mhz_ff find cpa at=1meg
meas ac cin_300mhz_ff find cpa at=300meg
set gainv = "$&gain"
echo "pa_load_1mhz_ff = $&cin_1mhz_ff"
echo "pa_load_300mhz_ff = $&cin_300mhz_ff"
noise v(dp,dn) isen dec 20 10k 10g
let ndp=onoise_total*1000
set ndpv = "$&ndp"
noise v(zp,zn) isen dec 20 10k 10g
let nz=onoise_total*1000
let nin=nz/ $gainv
let ndp=$ndpv
echo "noise_dpdn_mv = $&ndp"
echo "noise_z_mv = $&nz"
echo "noise_input_mv = $&nin"
.endc
.end
