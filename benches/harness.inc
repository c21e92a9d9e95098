.include benches/supply.inc

* SENSOR
* 300 um pixel on 200 um silicon with its bump; holes flow into the input
csensor in 0 200f
ileak 0 in dc {ileak}
isignal 0 in dc 0 ac 1 pwl(0 0 {tq} 0 {tq + 10p} {2 * charge / 3n} {tq + 3n} 0)

* PIXEL
xpix in vcal strobe dly1 dly0 thr4 thr3 thr2 thr1 thr0 hit arm
+ ib_pa ib_amp ib_disc ib_fb ib_dac vdd 0 auccfd_pixel

* OPERATING POINT GUESS
* The filter and post-amplifier outputs are held only by pseudo-resistors and the offset loop.
* Started near their levels, Newton no longer falls into a state with the filter outputs at
* the rails, which the discriminator's high-gain converter otherwise allowed at ss_cold.
* The offset loop's filter nodes sit near zp and zn, and the first stage's outputs near
* 0.36 V under vdd. Without a guess there, the operating point at ss_hot with no leakage fell
* after failed gmin and source stepping into a state with zp and zn at the rails. The guess is
* sensitive: at vdd - 0.36 V that operating point failed outright, at vdd - 0.38 V it holds.
.nodeset v(xpix.dp)={0.56 * vdd} v(xpix.dn)={0.56 * vdd} v(xpix.zp)={vdd - 0.42} v(xpix.zn)={vdd - 0.42}
.nodeset v(xpix.xpostamp.filt_p)={vdd - 0.42} v(xpix.xpostamp.filt_n)={vdd - 0.42}
.nodeset v(xpix.xpostamp.mid_p)={vdd - 0.38} v(xpix.xpostamp.mid_n)={vdd - 0.38}

* OUTPUT LOADS
chit hit 0 20f
xhitload hit_b hit vdd 0 sg13g2_inv_1
carm arm 0 20f
xarmload arm_b arm vdd 0 sg13g2_inv_1
