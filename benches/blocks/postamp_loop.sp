post-amplifier offset loop bench
.include ../../cells/auccfd_postamp.spice
.include ../../cells/auccfd_bias.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias ib_pa ib_amp ib_disc vdd 0 auccfd_bias
ibpa 0 ib_pa dc 10u
rbpa ib_pa 0 10meg
ibamp 0 ib_amp dc 10u
rbamp ib_amp 0 10meg
ibdisc 0 ib_disc dc 10u
rbdisc ib_disc 0 10meg

* DIFFERENTIAL INPUT AROUND VCM
vacp dpsrc vcm dc 0 ac 0.5
vacn dnsrc vcm dc 0 ac -0.5
rsrcp dpsrc dp 1k
rsrcn dnsrc dn 1k

* DEVICE UNDER TEST
xamp dp dn zp zn vcm vdd 0 ib_amp 0 auccfd_postamp
* zero-crossing discriminator input, 30 fF
xloadp zp 0 cap_cmim w=4.4u l=4.4u
xloadn zn 0 cap_cmim w=4.4u l=4.4u

.control
set num_threads=1
save v(zp) v(zn) v(dp) v(dn)

* LOOP GAIN FROM THE CLOSED-LOOP RESPONSE
* The forward path is DC coupled and flat to tens of MHz, so its gain at 10 MHz stands for the
* open-loop gain at low frequency, and T = A/Acl - 1 there.
ac dec 20 1m 10meg
let acl=(v(zp)-v(zn))/(v(dp)-v(dn))
let afwd=mag(acl[length(acl)-1])
let loop=afwd/acl-1
let loopmag=mag(loop)
let loopdeg=180/pi*cph(loop)
let loopdc=loopmag[0]
meas ac fcross when loopmag=1 fall=1
meas ac phcross find loopdeg when loopmag=1 fall=1
let pm=180+phcross
let fck=fcross/1e3
echo "forward_gain = $&afwd"
echo "offset_loop_gain = $&loopdc"
echo "offset_crossing_khz = $&fck"
echo "offset_pm_deg = $&pm"
.endc
.end
