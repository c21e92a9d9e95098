.subckt auccfd_csa in pa vdd vss nb_pa ib_fb arm
xcore in pa pa vgf vdd vss nb_pa ib_fb arm auccfd_csa_core
xfeedback in pa vgf vss auccfd_csa_feedback
.ends auccfd_csa

* Kept apart from the core so the loop bench can break the loop at pa
.subckt auccfd_csa_feedback in pa vgf vss
xcf in pa cap_cmim w=7.25u l=7.25u  ; 80 fF, 12.5 mV/fC
* The reset gate follows pa through xboot while the charge arrives, so a large pulse loses
* no more to the reset before its peak than a small one. With 10 fF the gain at 20 fC fell
* 3.9% below the gain at 2.4 fC at ss_cold; with 38 fF it rose 3.0% above it at ff_hot.
xboot vgf pa cap_cmim w=4.3u l=4.3u  ; 28 fF
xreset in vgf pa vss sg13_lv_nmos w=0.7u l=2u as=0.238p ad=0.238p ps=2.08u pd=2.08u
.ends auccfd_csa_feedback

.subckt auccfd_csa_core in out sense vgf vdd vss nb_pa ib_fb arm

* INPUT BRANCH
xinput c in vdd vdd sg13_lv_pmos w=96u l=0.13u ng=16 as=20.04p ad=18.24p ps=114.68u pd=102.08u  ; 200 uA, wide for gm at the edge of weak inversion
xcascode out vcp c vdd sg13_lv_pmos w=40u l=0.2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; 63 uA, wide so its source node stays low impedance
xsteal c nst sst vss sg13_lv_nmos w=13.8u l=2u ng=3 as=3.312p ad=3.312p ps=19.84u pd=19.84u  ; 140 uA
* A larger drop on xrsteal leaves xstsource too little headroom, and the power-up bench then stopped on a time step.
xrsteal sst vss vss rppd w=2u l=16u  ; 2.1 kohm, the steal's noise falls towards 4kT/R

* LOAD
xloadcas out vcn ns vss sg13_lv_nmos w=20u l=0.4u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u  ; wide for low Vdsat, the pair saturates down to 0.2 V
xload ns nb_pa vss vss sg13_lv_nmos w=50.4u l=1u ng=12 as=10.656p ad=9.576p ps=62.67u pd=54.96u  ; 6.3 x the bias diode for 63 uA at its low Vds

* OUTPUT LOAD
* Narrows the series noise's bandwidth. A larger one costs slope at the zero crossing and jitter at ss_hot.
xcout out vss cap_cmim w=7.48u l=7.48u  ; 85 fF

* BIAS FILTER
* The bias diode's noise would reach the load six times over, so its gate line is bypassed.
xnbbypass nb_pa vss cap_cmim w=44.7u l=44.7u  ; 3 pF, pole near 15 MHz with the bias diode

* REPLICA
xreplica cr vr vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 1/16 of the input device
xrepcascode vr vcp cr vdd sg13_lv_pmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; same density as the cascode, so cr tracks c
* Close to 1/16, so with no leakage the servo rests near its low rail and the reset carries almost no DC current.
* With pa a few mV above in, the sink and the reset carried 5 to 7 nA, whose shot noise cost about 50 e- at ff_hot.
xrepsink vr nb_pa vss vss sg13_lv_nmos w=8.3u l=1u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u  ; 13 uA

* CASCODE AND STEAL BIASES
xcpsink vcp nb_pa vss vss sg13_lv_nmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u  ; 2 uA
xcpbypass vcp vdd cap_cmim w=26u l=26u  ; holds the cascode gate, which otherwise follows its source
xcpdiode vcp vcp vdd vdd sg13_lv_pmos w=0.9u l=2.4u as=0.306p ad=0.306p ps=2.48u pd=2.48u  ; long, so vcp leaves about 190 mV across the input device
xcnsource vcn vcp vdd vdd sg13_lv_pmos w=0.9u l=2.4u as=0.306p ad=0.306p ps=2.48u pd=2.48u  ; 2 uA copy of the vcp diode
xcnbypass vcn vss cap_cmim w=18u l=18u  ; holds the load cascode gate
xcndiode vcn vcn vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long, so the load keeps about 95 mV
xstsource nst vcp vdd vdd sg13_lv_pmos w=3.2u l=2.4u as=1.088p ad=1.088p ps=7.28u pd=7.28u  ; about 6.5 uA
xstbypass nst vss cap_cmim w=32u l=32u  ; the steal copies its reference noise some 20 times over
xstdiode nst nst srf vss sg13_lv_nmos w=0.75u l=2u as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; same length as the steal device
xrstref srf vss vss rppd w=0.5u l=88u  ; 22 x xrsteal

* RESET GATE
* The reset is an NMOS, because the PMOS's thermal-noise coefficient of 1.85 made the reset alone cost 197 e-
* at ff_hot. Its gate sits a diode drop above the replica level, so its resistance tracks ib_fb and the
* input level. Over a pulse's return the gate stays at that level, so a large pulse returns at a rising current.
xgatesource vgf ob vdd vdd sg13_lv_pmos w=1.6u l=8u as=0.544p ad=0.544p ps=3.88u pd=3.88u  ; copy of the tail reference, 0.1 uA
xgateref vgf vgf vr vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; wide, so vgf stays 0.18 V under vdd at ff_hot
xfbdiode ib_fb ib_fb vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; long, weak inversion at 0.1 uA

* SERVO INTEGRATOR
* The integrator is the low-pass on pa, and at 700 nA it crosses over near 100 kHz, far below the reset pole.
xtailref ob ib_fb vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; copy of ib_fb
xtaildiode ob ob vdd vdd sg13_lv_pmos w=1.6u l=8u as=0.544p ad=0.544p ps=3.88u pd=3.88u  ; tail reference
xtail tl ob vdd vdd sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 1/10 of the reference, 10 nA tail for a slow integrator
xpairref na vr tl vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; replica level, well on vdd so a hold does not couple into og
xpairsense og sense tl vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pa level
xmirdiode na na vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; mirror load
xmirror og na vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; mirror load
xcint og vss cap_cmim w=28u l=28u  ; 1.2 pF integrator

* SERVO HOLD
* While arm is high the dump device takes the whole tail, which stays saturated, and the pair is cut off.
* The hold ends some 200 ns after arm falls, when late has run down, so the pulse's tail below threshold
* is not integrated either.
* arm comes in through a capacitor because og floats during a hold. The operating point then never sees
* a hold, whatever arm does while it is being solved.
xcouple arm armac cap_cmim w=4u l=4u  ; 24 fF
* A hold is ended about 1 us after arm rises, whatever arm does then. At power-up with leakage arm stays
* high while pa recovers, and an off device as the bleed held the servo for hundreds of microseconds at ss_cold.
xbleed armac ib_fb vss vss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; about 15 nA from the ib_fb diode, 1 us with xcouple
xarmp armb armac vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xarmn armb armac vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufp armd armb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbufn armd armb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcharge late armb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrain late vdd vss vss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; about 0.25 Mohm, with xclate it sets the delay
xclate late vss cap_cmim w=26u l=26u
xnorp1 nor armd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnorp2 release late nor vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnorn1 release armd vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnorn2 release late vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdump vss release tl vdd sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak, so the tail node drops only part way and comes back fast

* LEAKAGE SINK
* Two devices in series leak about half as much as one at ff_hot with og at its rail, and that
* leakage flows through the reset, whose noise grows with it.
xsink in og sm vss sg13_lv_nmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; small for low capacitance at in
xsinklow sm og sd vss sg13_lv_nmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdegen sd vdd vss vss sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; about 110 kohm in triode, flattens the sink gm

.ends auccfd_csa_core
