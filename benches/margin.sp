margin: 2 fC underdrive against the discriminator threshold and the noise at 700 nA
.param ileak=700n charge=2f tq=10n vcal_level=0 strobe_on=0 tstrobe=1u
.param b4=1 b3=0 b2=0 b1=0 b0=0
.include benches/cells.inc
.include benches/harness.inc
.include benches/pins.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* THRESHOLD
* the threshold pair copies the signal pair, so its gate difference is the threshold at zp - zn
op
let threshold = v(xpix.xzcd.xref) - v(xpix.xzcd.gb)
echo "threshold $&threshold" > margin_meta.txt
echo "tq 10e-9" >> margin_meta.txt
echo "leakage 700e-9" >> margin_meta.txt
set op_record = margin_op.txt
.include benches/noise_op.inc
destroy all

* NOISE AT THE DISCRIMINATOR INPUT
* the servo sink's noise is in the analysis; the leakage's shot noise is added in the post
noise v(xpix.zp, xpix.zn) isignal dec 20 10k 10G
setplot noise1
wrdata margin_noise.txt onoise_spectrum inoise_spectrum
destroy all

* 2 FC UNDERDRIVE
save v(hit) v(arm) v(xpix.zp) v(xpix.zn) v(xpix.dp) v(xpix.dn)
tran 10p 30n
wrdata margin_tran.txt v(hit) v(arm) v(xpix.zp) v(xpix.zn) v(xpix.dp) v(xpix.dn)
.endc
.end
