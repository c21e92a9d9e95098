.subckt auccfd_cfd pa dp dn vcm dly1 dly0 vdd vss

* DELAY LADDER
* Resistors fall and capacitors rise towards the output, 1.9 ns of Elmore delay at code 2.
* 8k, 4k, 3k and 2k
xr1 pa lad1 vss rppd w=0.5u l=15.41u b=0
xr2 lad1 lad2 vss rppd w=0.5u l=7.63u b=0
xr3 lad2 lad3 vss rppd w=0.5u l=5.68u b=0
xr4 lad3 lad4 vss rppd w=0.5u l=3.74u b=0
* 17, 34, 8 and 25 fF fixed, the switched units bring the last two to 30 and 47 fF at code 2
xc1 lad1 vss cap_cmim w=3.33u l=3.33u
xc2 lad2 vss cap_cmim w=4.74u l=4.74u
xc3 lad3 vss cap_cmim w=2.3u l=2.3u
xc4 lad4 vss cap_cmim w=4u l=4u

* DELAY TRIM
* 11 fF units on the last two nodes, 0.25 ns of Elmore delay per code step
xtrim3a lad3 sw3a cap_cmim w=2.66u l=2.66u
xtrim4a lad4 sw4a cap_cmim w=2.66u l=2.66u
xtrim3b lad3 sw3b cap_cmim w=2.66u l=2.66u
xtrim3c lad3 sw3b cap_cmim w=2.66u l=2.66u
xtrim4b lad4 sw4b cap_cmim w=2.66u l=2.66u
xtrim4c lad4 sw4b cap_cmim w=2.66u l=2.66u
* about 1k on, 11 ps with a unit
xsw3a sw3a dly0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw4a sw4a dly0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the width for two units
xsw3b sw3b dly1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw4b sw4b dly1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FRACTION AND COUPLING
* Two 85 fF units from the ladder to dp. The divider is three 34 fF units from pa over two to
* vss, so f = 0.6 with the same 170 fF on dn as on dp. Top plates face the high-impedance side.
* The units are this large for the noise of the input bias devices.
* At f = 0.6 the 2 fC underdrive grows by a third and the slow part of the pulse passes at 0.4
* rather than 0.5, which cuts the leakage's shot noise at the discriminator.
xcoupa dp lad4 cap_cmim w=7.5u l=7.5u
xcoupb dp lad4 cap_cmim w=7.5u l=7.5u
xtop1 dn pa cap_cmim w=4.75u l=4.75u
xtop2 dn pa cap_cmim w=4.75u l=4.75u
xtop3 dn pa cap_cmim w=4.75u l=4.75u
xbottom1 dn vss cap_cmim w=4.75u l=4.75u
xbottom2 dn vss cap_cmim w=4.75u l=4.75u

* INPUT BIAS
* A 300 um PMOS in moderate inversion, gate on vss and well on vdd, 70 to 370 Mohm over
* the corners.
* Subthreshold pseudo-resistors carry less than the post-amplifier's gate leakage at ss_cold.
* The device is split into segments that shorten towards dp, so the quasi-static model does
* not lump the channel capacitance of a long segment onto the input.
xbiasp1 vcm vss biasp1 vdd sg13_lv_pmos w=0.15u l=45u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasp2 biasp1 vss biasp2 vdd sg13_lv_pmos w=0.15u l=64u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasp3 biasp2 vss biasp3 vdd sg13_lv_pmos w=0.15u l=64u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasp4 biasp3 vss biasp4 vdd sg13_lv_pmos w=0.15u l=64u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasp5 biasp4 vss biasp5 vdd sg13_lv_pmos w=0.15u l=32u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasp6 biasp5 vss biasp6 vdd sg13_lv_pmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasp7 biasp6 vss biasp7 vdd sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasp8 biasp7 vss biasp8 vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasp9 biasp8 vss biasp9 vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasp10 biasp9 vss dp vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

xbiasn1 vcm vss biasn1 vdd sg13_lv_pmos w=0.15u l=45u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasn2 biasn1 vss biasn2 vdd sg13_lv_pmos w=0.15u l=64u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasn3 biasn2 vss biasn3 vdd sg13_lv_pmos w=0.15u l=64u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasn4 biasn3 vss biasn4 vdd sg13_lv_pmos w=0.15u l=64u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasn5 biasn4 vss biasn5 vdd sg13_lv_pmos w=0.15u l=32u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasn6 biasn5 vss biasn6 vdd sg13_lv_pmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasn7 biasn6 vss biasn7 vdd sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasn8 biasn7 vss biasn8 vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasn9 biasn8 vss biasn9 vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbiasn10 biasn9 vss dn vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends auccfd_cfd
