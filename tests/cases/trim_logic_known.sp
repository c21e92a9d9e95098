trim logic in d_cosim against an arming stand-in with a known switching code
.param vdd=1.2 known=13
.model trim d_cosim simulation="TRIM_LIBRARY"
.model todigital adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* STIMULUS
* reset until 200 ns, then strobes every 500 ns from 500 ns
vstart start 0 pwl(0 0 10n {vdd} 200n {vdd} 200.2n 0)
vstrobe strobe 0 pulse(0 {vdd} 500n 200p 200p 200n 500n)

* ARMING STAND-IN
* fires 2 ns into each strobe while the code is below the known one
vlate late 0 pulse(0 1 502n 200p 200p 150n 500n)
barm arm 0 v={vdd * (v(late) > 0.5) * ((16 * (v(t4) > vdd / 2) + 8 * (v(t3) > vdd / 2) + 4 * (v(t2) > vdd / 2) + 2 * (v(t1) > vdd / 2) + (v(t0) > vdd / 2)) < known - 0.5)}

* LOGIC
ain [arm start strobe] [arm_d start_d strobe_d] todigital
adut [arm_d start_d strobe_d] [done_d t4_d t3_d t2_d t1_d t0_d] trim
aout [done_d t4_d t3_d t2_d t1_d t0_d] [done t4 t3 t2 t1 t0] toanalog

.control
set num_threads=1
tran 1n 4u
let code = 16 * (v(t4) gt 0.6) + 8 * (v(t3) gt 0.6) + 4 * (v(t2) gt 0.6) + 2 * (v(t1) gt 0.6) + (v(t0) gt 0.6)
let flag = v(done) gt 0.6
let last = length(code) - 1
let code_final = code[last]
let done_final = flag[last]
meas tran code_reset find code at=300n
meas tran done_at when v(done)=0.6 rise=1
echo "code = $&code_final"
echo "done = $&done_final"
echo "code_at_reset = $&code_reset"
echo "done_at = $&done_at"
.endc
.end
