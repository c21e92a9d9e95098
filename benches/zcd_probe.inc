* THRESHOLD PROBE
* A second discriminator with a bias branch of its own, fed differentially through 15k from a DC
* source at the pixel's zp - zn common mode, with arm low. A DC sweep of vprobe gives the firing
* threshold at the corner, which the pixel's own discriminator can't be swept for.
vprobe probe_d 0 0
vprobecm probe_cm 0 {vdd - 0.35}
eprobep probe_p probe_cm probe_d 0 0.5
eprobem probe_m probe_cm probe_d 0 -0.5
rprobep probe_p probe_zp 15k
rprobem probe_m probe_zn 15k
iprobedisc 0 probe_ib 10u
rprobedisc probe_ib 0 10meg
iprobepa 0 probe_ipa 10u
iprobeamp 0 probe_iamp 10u
xprobebias probe_ipa probe_iamp probe_ib vdd 0 auccfd_bias
xprobe probe_zp probe_zn 0 probe_hit vdd 0 probe_ib auccfd_zcd
