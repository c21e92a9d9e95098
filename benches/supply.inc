* SUPPLY
vdd vdd 0 {vdd}

* BENCH BIAS CURRENTS
ipa 0 ib_pa 10u
rpa ib_pa 0 10meg
iamp 0 ib_amp 10u
ramp ib_amp 0 10meg
idisc 0 ib_disc 10u
rdisc ib_disc 0 10meg
ifb 0 ib_fb 0.1u
rfb ib_fb 0 10meg
idac 0 ib_dac 0.1u
rdac ib_dac 0 10meg
