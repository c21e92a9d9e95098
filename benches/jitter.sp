jitter: noise of zp - zn over the crossing slope at 2.4 fC
.param ileak=0 charge=2.4f tq=10n vcal_level=0 strobe_on=0 tstrobe=1u
.param b4=1 b3=0 b2=0 b1=0 b0=0
.include benches/cells.inc
.include benches/harness.inc
.include benches/pins.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
set op_record = jitter_op.txt
.include benches/noise_op.inc
destroy all

* NOISE AT THE DISCRIMINATOR INPUT
* One summary over the whole band gives each device's own total (auccfd_measure.zcd_noise_table).
noise v(xpix.zp, xpix.zn) isignal dec 20 10k 10G 1
setplot noise2
print all > jitter_noise_devices.txt
setplot noise1
wrdata jitter_noise.txt onoise_spectrum
destroy all

* CROSSING SLOPE
echo "tq 10e-9" > jitter_meta.txt
save v(hit) v(arm) v(xpix.zp) v(xpix.zn) v(xpix.dp) v(xpix.dn)
tran 10p 30n
wrdata jitter_tran.txt v(hit) v(arm) v(xpix.zp) v(xpix.zn) v(xpix.dp) v(xpix.dn)
.endc
.end
