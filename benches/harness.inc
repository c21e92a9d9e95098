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
.include benches/pixel_guess.inc

* OUTPUT LOADS
chit hit 0 20f
xhitload hit_b hit vdd 0 sg13g2_inv_1
carm arm 0 20f
xarmload arm_b arm vdd 0 sg13g2_inv_1
