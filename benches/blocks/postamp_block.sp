post-amplifier block bench
.include ../../cells/auccfd_postamp.spice
.include ../../cells/auccfd_bias.spice
.param q=2f tq=3n t0=1n

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias ib_pa ib_amp ib_disc vdd 0 auccfd_bias
ibpa 0 ib_pa dc 10u
rbpa ib_pa 0 10meg
ibamp 0 ib_amp dc 10u
rbamp ib_amp 0 10meg
ibdisc 0 ib_disc dc 10u
rbdisc ib_disc 0 10meg

* FILTER-SHAPED INPUT
* Ideal stand-in and ladder give the dp - dn shape of a charge q, centred on vcm.
isen 0 vint pwl(0 0 {t0} 0 {t0+1p} {2*q/tq} {t0+tq} 0)
cint vint 0 80f
rint vint 0 1.2meg
rlad1 vint lad1 8k
clad1 lad1 0 20f
rlad2 lad1 lad2 4k
clad2 lad2 0 40f
rlad3 lad2 lad3 3k
clad3 lad3 0 60f
rlad4 lad3 lad4 2k
clad4 lad4 0 80f
ediff diff 0 vol='-0.87*v(lad4)+0.43*v(vint)'
eposin dpsrc vcm diff 0 0.5
enegin dnsrc vcm diff 0 -0.5
vacp dpsrc2 dpsrc dc 0 ac 0.5
vacn dnsrc2 dnsrc dc 0 ac -0.5
rsrcp dpsrc2 dp 1k
rsrcn dnsrc2 dn 1k

* DEVICE UNDER TEST
xamp dp dn zp zn vcm vdd 0 ib_amp 0 auccfd_postamp
* zero-crossing discriminator input, 30 fF
xloadp zp 0 cap_cmim w=4.4u l=4.4u
xloadn zn 0 cap_cmim w=4.4u l=4.4u

.control
set num_threads=1
save v(zp) v(zn) v(dp) v(dn) v(vcm) v(diff) v(xamp.mid_p) v(xamp.mid_n) @vdd[i] v(xamp.tail1) v(xamp.tail2) v(xamp.tail_trim) v(xamp.casc_p) v(xamp.cbias) v(xamp.filt_p) v(xamp.filt_n)

* OPERATING POINT
op
let idd=-@vdd[i]
let ocm=(v(zp)+v(zn))/2
echo "vcm = $&v(vcm)"
echo "zp_dc = $&v(zp)"
echo "zn_dc = $&v(zn)"
echo "out_cm = $&ocm"
let offset=1000*(v(zp)-v(zn))
let midcm=(v(xamp.mid_p)+v(xamp.mid_n))/2
echo "out_offset_mv = $&offset"
echo "mid_cm = $&midcm"
echo "casc = $&v(xamp.casc_p)"
echo "cbias = $&v(xamp.cbias)"
echo "filt = $&v(xamp.filt_p)"
echo "tail1 = $&v(xamp.tail1)"
echo "tail2 = $&v(xamp.tail2)"
echo "tail_trim = $&v(xamp.tail_trim)"
let iddu=idd*1e6
echo "supply_ua = $&iddu"

* GAINS AND BANDWIDTHS
ac dec 20 1k 10g
let a1=(v(xamp.mid_p)-v(xamp.mid_n))/(v(dp)-v(dn))
let a2=(v(zp)-v(zn))/(v(xamp.mid_p)-v(xamp.mid_n))
let atot=(v(zp)-v(zn))/(v(dp)-v(dn))
let a1m=mag(a1)
let a2m=mag(a2)
let atm=mag(atot)
meas ac gain1 find a1m at=10meg
meas ac gain2 find a2m at=10meg
meas ac gain find atm at=10meg
let a1ref=gain1/sqrt(2)
let a2ref=gain2/sqrt(2)
let atref=gain/sqrt(2)
meas ac bw1 when a1m=a1ref fall=last
meas ac bw2 when a2m=a2ref fall=last
meas ac bw when atm=atref fall=last
echo "gain1 = $&gain1"
echo "gain2 = $&gain2"
echo "gain = $&gain"
let bw1m=bw1/1e6
let bw2m=bw2/1e6
let bwm=bw/1e6
echo "bw1_mhz = $&bw1m"
echo "bw2_mhz = $&bw2m"
echo "bw_mhz = $&bwm"

* RECOVERY FROM A LARGE UNDERDRIVE
* Delay from the input zero crossing to the output one, at 2 and 20 fC.
foreach qq 2f 20f
  alterparam q=$qq
  reset
  tran 10p 12n 0 20p
  let z=v(zp)-v(zn)
  meas tran tin when v(diff)=0 fall=1 td=2.5n
  meas tran tout when z=0 fall=1 td=2.5n
  let delay=(tout-tin)*1e12
  echo "delay_ps_$qq = $&delay"
  if $qq = 2f
    set delay2 = "$&delay"
  end
end
let recovery=delay - $delay2
echo "recovery_ps = $&recovery"
.endc
.end
