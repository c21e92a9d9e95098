powerup: supply ramp from zero, settling, then one 2.4 fC charge, with 0 and 700 nA
.param ileak=0 charge=2.4f tq=400u tramp=10u
.param b4=1 b3=0 b2=0 b1=0 b0=0
.include benches/cells.inc

* TIME STEPS
* Gear stopped on "timestep too small" where arm falls after power-up (56 us at tt with 0 nA)
* even at 20 ns steps; the trapezoidal rule passes there.
.option method=trap

* SUPPLY AND BENCH BIAS
* The supply and every bench current rise together from zero in 10 us.
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
ipa 0 ib_pa pwl(0 0 {tramp} 10u)
rpa ib_pa 0 10meg
iamp 0 ib_amp pwl(0 0 {tramp} 10u)
ramp ib_amp 0 10meg
idisc 0 ib_disc pwl(0 0 {tramp} 10u)
rdisc ib_disc 0 10meg
ifb 0 ib_fb pwl(0 0 {tramp} 0.1u)
rfb ib_fb 0 10meg
idac 0 ib_dac pwl(0 0 {tramp} 0.1u)
rdac ib_dac 0 10meg
* Each bias line comes from the column's bias block along the column, about 1 pF of wiring.
* Without it each pin is a diode node of some femtofarads on an ideal source, and the
* transient stopped on "timestep too small" with the trouble at ib_pa or ib_amp.
cwpa ib_pa 0 1p
cwamp ib_amp 0 1p
cwdisc ib_disc 0 1p
cwfb ib_fb 0 1p
cwdac ib_dac 0 1p

* SENSOR
csensor in 0 200f
ileak 0 in dc {ileak}
isignal 0 in pwl(0 0 {tq} 0 {tq + 10p} {2 * charge / 3n} {tq + 3n} 0)

* PIXEL
xpix in vcal strobe dly1 dly0 thr4 thr3 thr2 thr1 thr0 hit arm
+ ib_pa ib_amp ib_disc ib_fb ib_dac vdd 0 auccfd_pixel

* PINS
* held at their levels from the supply, so they ramp with it; mid-scale code
rcal vcal 0 1k
rstrobe strobe 0 1k
rdly1 dly1 0 1k
rdly0 dly0 vdd 1k
rthr4 thr4 vdd 1k
rthr3 thr3 0 1k
rthr2 thr2 0 1k
rthr1 thr1 0 1k
rthr0 thr0 0 1k

* OUTPUT LOADS
chit hit 0 20f
xhitload hit_b hit vdd 0 sg13g2_inv_1
carm arm 0 20f
xarmload arm_b arm vdd 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "tq 400e-6" > powerup_meta.txt
foreach leak 0 700
  let leak_amps = $leak * 1e-9
  alterparam ileak = $&leak_amps
  reset
  save v(vdd) v(hit) v(arm) v(xpix.pa) v(xpix.zp) v(xpix.zn) v(xpix.dp) v(xpix.dn)
  tran 1n 400.1u 0 50n
  wrdata powerup_{$leak}na.txt v(vdd) v(hit) v(arm) v(xpix.pa) v(xpix.zp) v(xpix.zn) v(xpix.dp) v(xpix.dn)
  destroy all
end
.endc
.end
