post-amplifier gain, drawn core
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
* 10 MHz sits above the offset loop and below both poles
ac dec 10 1meg 100meg
let a=mag((v(zp)-v(zn))/(v(dp)-v(dn)))
meas ac gain find a at=10meg
echo "gain = $&gain"
.endc
.end
