* DIGITAL PINS
* 1 kohm source impedance; every level follows a parameter so that .control can move it
vcal vcal_src 0 {vcal_level}
rcal vcal_src vcal 1k
vstrobe strobe_src 0 pulse(0 {vdd * strobe_on} {tstrobe} 200p 200p 200n 1)
rstrobe strobe_src strobe 1k
vdly1 dly1_src 0 0
rdly1 dly1_src dly1 1k
vdly0 dly0_src 0 {vdd}
rdly0 dly0_src dly0 1k
vthr4 thr4_src 0 {vdd * b4}
rthr4 thr4_src thr4 1k
vthr3 thr3_src 0 {vdd * b3}
rthr3 thr3_src thr3 1k
vthr2 thr2_src 0 {vdd * b2}
rthr2 thr2_src thr2 1k
vthr1 thr1_src 0 {vdd * b1}
rthr1 thr1_src thr1 1k
vthr0 thr0_src 0 {vdd * b0}
rthr0 thr0_src thr0 1k
