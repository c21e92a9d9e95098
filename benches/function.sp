function: the whole pixel with its trim logic, from an operating point holding 700 nA
.param ileak=700n charge=2.4f tq=4.5u
.include benches/cells.inc
.include benches/harness.inc

* FURTHER CHARGES
* 2 fC alone, 1.5 us after the 2.4 fC, then 20 fC, then 2 fC again 1.5 us after the 20 fC,
* while its baseline recovers
isignal2 0 in pwl(0 0 6.0u 0 {6.0u + 10p} {2 * 2f / 3n} {6.0u + 3n} 0)
isignal20 0 in pwl(0 0 7.5u 0 {7.5u + 10p} {2 * 20f / 3n} {7.5u + 3n} 0)
isignal2late 0 in pwl(0 0 9.0u 0 {9.0u + 10p} {2 * 2f / 3n} {9.0u + 3n} 0)

* PINS
* five trim strobes, then 1 fC plus one LSB and 1 fC minus two LSB
vstrobe strobe_src 0 pwl(0 0 500n 0 500.2n {vdd} 700n {vdd} 700.2n 0
+ 1000n 0 1000.2n {vdd} 1200n {vdd} 1200.2n 0
+ 1500n 0 1500.2n {vdd} 1700n {vdd} 1700.2n 0
+ 2000n 0 2000.2n {vdd} 2200n {vdd} 2200.2n 0
+ 2500n 0 2500.2n {vdd} 2700n {vdd} 2700.2n 0
+ 3000n 0 3000.2n {vdd} 3200n {vdd} 3200.2n 0
+ 3500n 0 3500.2n {vdd} 3700n {vdd} 3700.2n 0)
rstrobe strobe_src strobe 1k
vcal vcal_src 0 pwl(0 0.1 2900n 0.1 2901n 0.108 3400n 0.108 3401n 0.084)
rcal vcal_src vcal 1k
vstart start_src 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
rstart start_src trim_start 1k
vdly1 dly1_src 0 0
rdly1 dly1_src dly1 1k
vdly0 dly0_src 0 {vdd}
rdly0 dly0_src dly0 1k

* TRIM LOGIC
.model trim d_cosim simulation="$ROOT/build/trim/auccfd_trim.so"
.model todigital adc_bridge in_low={vdd / 2} in_high={vdd / 2} input_load=3f
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
ain [arm trim_start strobe] [arm_d start_d strobe_d] todigital
atrim [arm_d start_d strobe_d] [~done_d ~thr4_d ~thr3_d ~thr2_d ~thr1_d ~thr0_d] trim
aout [done_d thr4_d thr3_d thr2_d thr1_d thr0_d] [done_b thr4_b thr3_b thr2_b thr1_b thr0_b] toanalog

* bridges drive kit inverters, which drive the pixel; a bridge input weighs as much as a kit gate
xdone done done_b vdd 0 sg13g2_inv_1
xthr4 thr4 thr4_b vdd 0 sg13g2_inv_1
xthr3 thr3 thr3_b vdd 0 sg13g2_inv_1
xthr2 thr2 thr2_b vdd 0 sg13g2_inv_1
xthr1 thr1 thr1_b vdd 0 sg13g2_inv_1
xthr0 thr0 thr0_b vdd 0 sg13g2_inv_1
cdone done 0 20f
xdoneload done_load done vdd 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hit) v(arm) v(done) v(thr4) v(thr3) v(thr2) v(thr1) v(thr0) v(xpix.pa) v(strobe)
tran 1n 9.6u
wrdata function.txt v(hit) v(arm) v(done) v(thr4) v(thr3) v(thr2) v(thr1) v(thr0) v(xpix.pa) v(strobe)
.endc
.end
