pm: preamplifier loop gain with the sensor and its real loads
.param ileak=0 vac=0 iac=0
.include benches/cells.inc

.include benches/supply.inc

* SENSOR
csensor in 0 200f
ileak 0 in dc {ileak}

* PREAMPLIFIER, LOOP BROKEN AT PA
* Middlebrook's double injection between the output devices and the feedback network
xcore in pa_amp pa vgf vdd 0 ib_pa ib_fb 0 auccfd_csa_core
vprobe pa_amp pa dc 0 ac {vac}
iprobe 0 pa dc 0 ac {iac}
xfeedback in pa vgf 0 auccfd_csa_feedback
.include benches/loads.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pa) v(pa_amp) vprobe#branch
alterparam vac=1
reset
ac dec 40 1k 100g
let tv = -v(pa_amp) / v(pa)
set tvplot = $curplot
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1k 100g
let ti = -i(vprobe) / (i(vprobe) + 1)
let loop = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata pm_loop.txt loop_re loop_im
.endc
.end
