enc: noise at the preamplifier output over its 2.4 fC peak per electron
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
* compared with the transient's start by the post, as in the jitter bench
op
let pa_op = v(xpix.pa)
echo "pa $&pa_op" > enc_op.txt
destroy all

* NOISE AT PA
noise v(xpix.pa) isignal dec 20 10k 10G
setplot noise1
wrdata enc_noise.txt onoise_spectrum
destroy all

* PEAK OF A 2.4 FC PULSE
echo "tq 10e-9" > enc_meta.txt
echo "charge 2.4e-15" >> enc_meta.txt
save v(xpix.pa)
tran 10p 60n
wrdata enc_tran.txt v(xpix.pa)
.endc
.end
