.subckt auccfd_bias ib_pa ib_amp ib_disc vdd vss

* REFERENCE DIODES
* 8u/1u at 10 uA: about 90 mV of overdrive, so cascoded sinks keep headroom at ss_cold
xpa ib_pa ib_pa vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xamp ib_amp ib_amp vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xdisc ib_disc ib_disc vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

.ends auccfd_bias
