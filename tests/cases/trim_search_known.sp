trim search against an arming stand-in whose switching code is known
.param vdd=1.2 known=13 b4=1 b3=0 b2=0 b1=0 b0=0 strobe_on=0 charge=0 tstrobe=20n
vdd vdd 0 {vdd}
vstrobe strobe 0 pulse(0 {vdd * strobe_on} {tstrobe} 200p 200p 200n 1)

* ARMING STAND-IN
* fires 2 ns after the strobe while the code is below the known one; the half keeps
* the comparison off an exact integer, which the expression parser rounds unevenly
vdelay late 0 pulse(0 1 {tstrobe + 2n} 200p 200p 100n 1)
barm arm 0 v={vdd * (v(late) > 0.5) * (v(strobe) > vdd / 2) * ((16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0) < known - 0.5)}

.control
set num_threads=1
.include ../../benches/trim_search.inc
.endc
.end
