arm block testbench
.include ../../cells/auccfd_arm.spice
.include ../../cells/auccfd_bias.spice

.param q = 2
.param code = 16
.param base = {vdd-0.45}
.param step = {q*12.5m}
.param t0 = 1n
.param t1 = {t0+0.6n}
.param tri = 0
.param up = 0

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
varm vdda 0 {vdd}
ibias 0 ib_disc 10u
rbias ib_disc 0 10meg
ipa 0 ib_pa 10u
iamp 0 ib_amp 10u
xbias ib_pa ib_amp ib_disc vdd 0 auccfd_bias
idac 0 ib_dac 0.1u
rdac ib_dac 0 10meg

* THRESHOLD CODE
vb4 s4 0 {vdd*floor(code/16)}
vb3 s3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 s2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 s1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 s0 0 {vdd*(code-2*floor(code/2))}
rb4 s4 thr4 1k
rb3 s3 thr3 1k
rb2 s2 thr2 1k
rb1 s1 thr1 1k
rb0 s0 thr0 1k

* PREAMPLIFIER STAND-IN
* 0.6 ns linear rise, then the 100 ns decay as a few exponential points
vpa pasrc 0 pwl(0 {base} {t0} {base} {t1} {base-step} {t1+20n} {base-step*exp(-0.2)} {t1+50n} {base-step*exp(-0.5)}
+ {t1+100n} {base-step*exp(-1)} {t1+200n} {base-step*exp(-2)} {t1+400n} {base-step*exp(-4)}) ac 1
* slow ramp for static thresholds and hysteresis, up first so that a code below zero starts released
vtri pasrc patri pwl(0 0 1n 0 51n {-up} 251n {tri} 451n {-up})
rpa patri pa 2k

xdut pa arm thr4 thr3 thr2 thr1 thr0 ib_dac vdda 0 ib_disc auccfd_arm

* LOAD
carm arm 0 20f
xload out_b arm vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(pa) v(pasrc) v(arm) i(varm) i(vpa) v(ib_dac) v(xdut.sig) v(xdut.ref)

* CURRENT AND PIN LEVELS
op
let half = v(vdd)/2
set vhalf = $&half
let iarm = -i(varm)*1e6
let vpa_dc = v(pa)
let vdac = v(ib_dac)
echo "arm_current_ua = $&iarm"
echo "ib_dac_pin_v = $&vdac"
set base = $&vpa_dc

* INPUT LOAD AND COUPLING
ac dec 20 1k 1g
let yin = -i(vpa)/v(pa)
let cin = imag(yin)/(2*pi*frequency)
meas ac cin_pa find cin at=10meg
meas ac pass find vm(xdut.sig) at=100meg
let corner = pass/sqrt(2)
meas ac fcorner when vm(xdut.sig)=$&corner rise=1
let cin_ff = cin_pa*1e15
let tau_us = 1/(2*pi*fcorner)*1e6
echo "pa_input_cap_ff = $&cin_ff"
echo "coupling_gain = $&pass"
set pass = "$&pass"
echo "coupling_tau_us = $&tau_us"

* STATIC THRESHOLDS
* Each code gets one slow ramp, 2.5 fC up and then 4 fC below the baseline, because the codes below
* about 9 sit under zero and leave the comparator fired at rest.
alterparam q = 0
alterparam up = 0.03125
alterparam tri = 0.05
foreach c 0 8 16 24 31
  alterparam code = $c
  reset
  tran 0.2n 455n
  meas tran pa_fire find v(pa) when v(arm)=$vhalf rise=1 from=52n
  let thr = ($base - pa_fire)/0.0125
  echo "threshold_code{$c}_fc = $&thr"
  set thr{$c} = "$&thr"
end

* LSB AND OFFSET
* The offset is the static threshold at code 16 less what the DAC alone sets between the inputs.
let lsb = ($thr31 - $thr0)/31
echo "lsb_fc = $&lsb"
set lsb = "$&lsb"
alterparam code = 16
reset
op
let dac16 = (v(xdut.sig) - v(xdut.ref))/(0.0125*$pass)
echo "dac_code16_fc = $&dac16"
let offset = $thr16 - dac16
echo "offset_fc = $&offset"

* CODE FOR 1 FC
let code1 = floor((1 - $thr0)/$lsb)
set c1 = $&code1
alterparam code = $c1
reset
tran 0.2n 455n
meas tran pa_fire find v(pa) when v(arm)=$vhalf rise=1 from=52n
let thr1 = ($base - pa_fire)/0.0125
echo "code_1fc = $c1"
echo "threshold_1fc_code_fc = $&thr1"
set thr1 = "$&thr1"

* HYSTERESIS
* Read at the comparator input, because the coupling droops during the ramp and would widen it at pa.
let triv = 2*$thr1*0.0125
alterparam up = 0
alterparam tri = $&triv
reset
tran 0.2n 455n
meas tran sig_fire find v(xdut.sig) when v(arm)=$vhalf rise=1
meas tran sig_release find v(xdut.sig) when v(arm)=$vhalf fall=1
let hyst = (sig_release - sig_fire)/(0.0125*$pass)
echo "hysteresis_fc = $&hyst"
alterparam tri = 0

* DELAY AT 2 FC
alterparam q = 2
reset
tran 10p 5n
let cross = $base - $thr1 * 0.0125
meas tran tpa when v(pa)=$&cross fall=1
meas tran tarm when v(arm)=$vhalf rise=1
let delay_ps = (tarm-tpa)*1e12
echo "delay_2fc_ps = $&delay_ps"

* TAIL
tran 100p 300n
let high = v(arm) gt $vhalf
let last = length(high)-1
let prev = last-1
let step = high[1,$&last]-high[0,$&prev]
let rises = (mean(abs(step))*length(step)+high[$&last]-high[0])/2
echo "arm_rising_edges_2fc = $&rises"

.endc
.end
