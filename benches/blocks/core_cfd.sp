cfd filter crossing, drawn core
.include ../../cells/auccfd_cfd.spice
.param q=2.4f tq=3n t0=1n

* SUPPLY
vdd vdd 0 {vdd}

* PREAMPLIFIER STAND-IN
* Triangular sensor current on 80 fF and 1.2 Mohm, inverted around vdd - 0.45 V, then 0.25 ns
* and 1 kohm out, as in the filter and post-amplifier bench.
isen 0 vint pwl(0 0 {t0} 0 {t0+1p} {2*q/tq} {t0+tq} 0)
cint vint 0 80f
rint vint 0 1.2meg
einv inv 0 vol='vdd-0.45-v(vint)'
rrise inv rise 1k
crise rise 0 250f
ebuf buf 0 rise 0 1
rout buf pa 1k

* DELAY CODE 2
rdly1 vdd dly1 1k
rdly0 dly0 0 1k

* DEVICE UNDER TEST
xcfd pa dp dn vcm dly1 dly0 vdd 0 auccfd_cfd
* post-amplifier input pair and its wiring
cinp dp 0 15f
cinn dn 0 15f
* the post-amplifier's common-mode replica
vvcm vcm 0 0.67

.control
set num_threads=1
save v(dp) v(dn)
tran 10p 10n 0 20p
let d=v(dp)-v(dn)
meas tran dbase find d at=0.9n
meas tran tdz when d=dbase fall=1 td=2.5n
let crossing=(tdz-1n)*1e9
echo "crossing_ns = $&crossing"
.endc
.end
