.subckt auccfd_postamp dp dn zp zn vcm vdd vss nb_amp arm

* FIRST STAGE
* 22.5 uA a side at 1.9 uA/um, gm near 0.45 mS, for the noise of the whole first stage.
* Short to keep the gate leakage into dp and dn low.
xin1p casc_n dp tail1 vss sg13_lv_nmos w=12u l=0.2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xin1n casc_p dn tail1 vss sg13_lv_nmos w=12u l=0.2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* The cascode hides the output conductance of the input and trim pairs, which is near
* 1/(1 V) per amp here, and keeps the Miller capacitance off dp and dn.
xcas1p mid_n cbias casc_n vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xcas1n mid_p cbias casc_p vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* 16k drops 0.38 V and leaves the second tail its room at ss_cold
xload1p vdd mid_p vss rppd w=0.5u l=31.05u b=0
xload1n vdd mid_n vss rppd w=0.5u l=31.05u b=0
* 4.5x the reference diode, 45 uA
xtail1 tail1 nb_amp vss vss sg13_lv_nmos w=36u l=1u ng=18 as=7.44p ad=6.84p ps=47.44u pd=42.84u

* SECOND STAGE
* 28 uA a side at 2.8 uA/um, kept small for the first-stage pole
xin2p zn mid_p tail2 vss sg13_lv_nmos w=10u l=0.25u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xin2n zp mid_n tail2 vss sg13_lv_nmos w=10u l=0.25u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* 14.3k puts the outputs at vdd - 0.4 V for the discriminator
xload2p vdd zn vss rppd w=0.5u l=27.7u b=0
xload2n vdd zp vss rppd w=0.5u l=27.7u b=0
* 5.6x the reference diode, 56 uA
xtail2 tail2 nb_amp vss vss sg13_lv_nmos w=44.8u l=1u ng=24 as=9.072p ad=8.512p ps=58.25u pd=53.92u
* 7.5 fF cross caps cancel the gate-drain overlap of the second pair
xneutp mid_p zp cap_cmim w=2.2u l=2.2u
xneutn mid_n zn cap_cmim w=2.2u l=2.2u

* OFFSET LOOP FILTER
* A 100 um PMOS per side in moderate inversion, gate on the replica tail node, 18 to 75 Mohm
* over the corners. Subthreshold pseudo-resistors carry less than the trim pair's gate leakage
* at ss_cold. Segments shorten towards the outputs, so the quasi-static model does not lump
* the channel capacitance of a long segment onto zp and zn.
xfiltp1 zp rep_src filt_p1 filt_p sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfiltp2 filt_p1 rep_src filt_p2 filt_p sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfiltp3 filt_p2 rep_src filt_p3 filt_p sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfiltp4 filt_p3 rep_src filt_p4 filt_p sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfiltp5 filt_p4 rep_src filt_p5 filt_p sg13_lv_pmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfiltp6 filt_p5 rep_src filt_p6 filt_p sg13_lv_pmos w=0.15u l=32u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfiltp7 filt_p6 rep_src filt_p filt_p sg13_lv_pmos w=0.15u l=37u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfiltn1 zn rep_src filt_n1 filt_n sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfiltn2 filt_n1 rep_src filt_n2 filt_n sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfiltn3 filt_n2 rep_src filt_n3 filt_n sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfiltn4 filt_n3 rep_src filt_n4 filt_n sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfiltn5 filt_n4 rep_src filt_n5 filt_n sg13_lv_pmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfiltn6 filt_n5 rep_src filt_n6 filt_n sg13_lv_pmos w=0.15u l=32u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfiltn7 filt_n6 rep_src filt_n filt_n sg13_lv_pmos w=0.15u l=37u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* 1.6 pF across, so the loop crosses below 100 kHz with the lowest filter resistance (ff_hot).
* Four units, since the kit's MIM generator stops at 30 um a side.
xcfilt1 filt_p filt_n cap_cmim w=16.3u l=16.3u
xcfilt2 filt_p filt_n cap_cmim w=16.3u l=16.3u
xcfilt3 filt_p filt_n cap_cmim w=16.3u l=16.3u
xcfilt4 filt_p filt_n cap_cmim w=16.3u l=16.3u

* OFFSET CORRECTION PAIR
* An NMOS pair at the cascode sources. A PMOS pair into the loads would need its gates
* some 0.3 V below the output common mode, which leaves no room at 1.08 V.
* 13.2 uA a side at 1 uA/um for a loop gain above 20 against the wider input pair
xtrimp casc_p filt_p tail_trim vss sg13_lv_nmos w=13.2u l=0.13u ng=2 as=4.488p ad=2.508p ps=27.76u pd=13.96u
xtrimn casc_n filt_n tail_trim vss sg13_lv_nmos w=13.2u l=0.13u ng=2 as=4.488p ad=2.508p ps=27.76u pd=13.96u
* 2.64x the reference diode, 26.4 uA
xtailtrim tail_trim nb_amp vss vss sg13_lv_nmos w=26.4u l=1u ng=11 as=5.376p ad=5.376p ps=33.28u pd=33.28u
* Matched sources return 11.9 of the 13.2 uA a side at the cascode sources, off the
* high-impedance loads. The missing 1.3 uA keeps the cascode sources from floating up to vdd
* when the input pair is off, where the input gates would leak 0.5 pA into dp and dn.
xretp casc_p pbias vdd vdd sg13_lv_pmos w=9.52u l=2u ng=2 as=3.2368p ad=1.8088p ps=20.4u pd=10.28u
xretn casc_n pbias vdd vdd sg13_lv_pmos w=9.52u l=2u ng=2 as=3.2368p ad=1.8088p ps=20.4u pd=10.28u

* PMOS BIAS
* quarter of the reference diode, 2.5 uA
xpsink pbias nb_amp vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* l=2u for the mirror accuracy at low Vds
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CASCODE BIAS
* The cascode gate follows vdd, as the trim pair's sources do. Quarter of the reference diode.
xcsink cbias nb_amp vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 40k, 0.1 to 0.14 V at 2.5 uA
xcres vdd cbias vss rppd w=0.5u l=77.7u b=0

* COMMON-MODE REPLICA
* 2x the PMOS diode, 5 uA
xrepsrc vcm pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* first-stage device at its own density, 1.9 uA/um
xrep vcm vcm rep_src vss sg13_lv_nmos w=2.7u l=0.2u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
* 45k, so the first tail keeps about 0.22 V
xreph rep_src vss vss rppd w=0.5u l=87.4u b=0
* 100 fF keeps vcm quiet for the filter's input bias
xcvcm vcm vss cap_cmim w=8u l=8u

* SETTLING WINDOW
* A 20 fC charge leaves about 1 mV on dp - dn and moves the loop filter by about 1.3 mV. The
* dp - dn part returns over microseconds, about half of it within 1 us. For some microseconds
* after arm falls, a switch across each filter chain makes the loop fast enough to follow it,
* so the window shuts only once dp - dn has mostly returned.
* The original pixel's second prototype closes switches across its loop filter resistors after
* each pulse for the same reason. Gates of 0.5 um keep the small devices within the drawn rows' rules. The window opens only after arm falls, so the loop is slow
* while a pulse is timed, and it is shut at the operating point, where arm is low.
* armb falls through a starved pull-down in 3 to 5 ns, so neither it nor late, which it pulls up,
* kicks nb_amp, tail2, vcm or arm itself while a hit is being timed. Fast steps there moved
* the hit by up to 0.1 ns with the moment arm rose, which comes later after large charges.
xarmip armb arm vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xarmin armb arm starve vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstarve starve nb_late vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 13x the late diode
* late follows arm up and runs down after it into 100 fF: windows of 2.2 to 4.6 us over the corners
* The sink has a bias branch of its own. On nb_amp, the step on late at every arm rise kicked the
* tails' gates by 1 to 3 mV while the hit was being timed, and the hit moved by up to 0.1 ns with
* the level late started from.
xcharge late armb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatesrc nb_late pbias vdd vdd sg13_lv_pmos w=0.3u l=16u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 47 nA
xlatediode nb_late nb_late vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrain late nb_late vss vss sg13_lv_nmos w=0.3u l=12u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclate late vss cap_cmim w=8u l=8u
* settle_b = not (late and not arm), low in the window
xnandp1 settle_b late vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandp2 settle_b armb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandn1 settle_b late nandm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnandn2 nandm armb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* arm itself starts shutting the window through xclose, before armb has fallen
xclose vdd arm settle_b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* On, the switches let the loop settle in about 100 ns. At 0.15 um wide the loop lagged the first
* pulse's tail at ss_hot; at 0.3 um it took more of the leading edge before arm rose.
* Each switch sits in its chain's well, so it adds no junction to vdd at filt_p or filt_n.
* Off, its gate is 0.4 V above both ends.
xsetp zp settle_b filt_p filt_p sg13_lv_pmos w=0.2u l=2u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xsetn zn settle_b filt_n filt_n sg13_lv_pmos w=0.2u l=2u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

.ends auccfd_postamp
