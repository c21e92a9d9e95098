trim search against an arming stand-in whose switching code is known
.param vdd=1.2 known=13 abort=-1 early=-1 b4=1 b3=0 b2=0 b1=0 b0=0 strobe_on=0 charge=0 tstrobe=20n
.param trial_code={16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0}
vdd vdd 0 {vdd}
vstrobe strobe 0 pulse(0 {vdd * strobe_on} {tstrobe} 200p 200p 200n 1)

* ARMING STAND-IN
* fires 2 ns after the strobe while the code is below the known one; the half keeps
* the comparison off an exact integer, which the expression parser rounds unevenly
vdelay late 0 pulse(0 1 {tstrobe + 2n} 200p 200p 100n 1)
vearly soon 0 pulse(0 1 12n 200p 200p 4n 1)
barm arm 0 v={vdd * max((v(late) > 0.5) * (v(strobe) > vdd / 2) * (trial_code < known - 0.5), (abs(trial_code - early) < 0.5) * (v(soon) > 0.5))}

* ABORTED TRIAL
* At the code named by abort this node has no solution after 25 ns, so the transient stops
* there with a time step too small, as a trial whose circuit fails to converge does.
bstop stop 0 i={(abs(trial_code - abort) < 0.5) * (time > 25n ? 1 : 0) * (v(stop) * v(stop) + 1)}
rstop stop 0 1k

.control
set num_threads=1
set trim_record = trim.txt
.include ../../benches/trim_search.inc
.endc
.end
