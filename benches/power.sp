power: idle supply and bench currents
.param ileak=0 charge=0 tq=1u
.include cells/auccfd_csa.spice
.include cells/auccfd_cfd.spice
.include cells/auccfd_postamp.spice
.include cells/auccfd_zcd.spice
.include cells/auccfd_arm.spice
.include cells/auccfd_inject.spice
.include cells/auccfd_bias.spice
.include cells/auccfd_pixel.spice
.include benches/harness.inc

* PINS
vcal vcal 0 0
vstrobe strobe_src 0 0
rstrobe strobe_src strobe 1k
vdly1 dly1_src 0 0
rdly1 dly1_src dly1 1k
vdly0 dly0_src 0 {vdd}
rdly0 dly0_src dly0 1k
vthr4 thr4_src 0 {vdd}
rthr4 thr4_src thr4 1k
vthr3 thr3_src 0 0
rthr3 thr3_src thr3 1k
vthr2 thr2_src 0 0
rthr2 thr2_src thr2 1k
vthr1 thr1_src 0 0
rthr1 thr1_src thr1 1k
vthr0 thr0_src 0 0
rthr0 thr0_src thr0 1k

.control
set num_threads=1
save vdd vdd#branch
tran 1n 2u 1u

* BENCH CURRENTS COUNT AT VDD
* three 10 uA and two 0.1 uA sources, whose value is their current
let total = -vdd#branch + 30.2e-6
meas tran supply_a avg total from=1.2u to=2u
meas tran supply_v avg v(vdd) from=1.2u to=2u
let power_uw = supply_a * supply_v * 1e6
echo "power_uw = $&power_uw"
.endc
.end
