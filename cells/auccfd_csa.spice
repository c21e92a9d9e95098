.subckt auccfd_csa in pa vdd vss nb_pa ib_fb arm
xcore in pa pa vgf vdd vss nb_pa ib_fb arm auccfd_csa_core
xfeedback in pa vgf auccfd_csa_feedback
.ends auccfd_csa

* Kept apart from the core so the loop bench can break the loop at pa
.subckt auccfd_csa_feedback in pa vgf
xcf in pa cap_cmim w=7.25u l=7.25u  ; 80 fF, 12.5 mV/fC
* Bulk on pa keeps the well capacitance off the input. During large pulses the source-well junction is forward biased by under 0.3 V, which lowers |Vth| and speeds the return.
xreset pa vgf in pa sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; long and narrow for about 1.1 Mohm at Vds = 0
.ends auccfd_csa_feedback

.subckt auccfd_csa_core in out sense vgf vdd vss nb_pa ib_fb arm

* INPUT BRANCH
xinput c in vdd vdd sg13_lv_pmos w=96u l=0.13u ng=16 as=20.04p ad=18.24p ps=114.68u pd=102.08u  ; 180 uA, wide for gm at the edge of weak inversion
xcascode out vcp c vdd sg13_lv_pmos w=40u l=0.2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; 70 uA, wide so its source node stays low impedance
xsteal c nst vss vss sg13_lv_nmos w=13.8u l=2u ng=3 as=3.312p ad=3.312p ps=19.84u pd=19.84u  ; 110 uA, long and at high overdrive so its gm and noise stay low

* LOAD
xloadcas out vcn ns vss sg13_lv_nmos w=20u l=0.4u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u  ; wide for low Vdsat, the pair saturates down to 0.2 V
xload ns nb_pa vss vss sg13_lv_nmos w=58.8u l=1u ng=14 as=12.432p ad=11.172p ps=73.12u pd=64.12u  ; 7.35 x the bias diode for 70 uA at its low Vds

* BIAS FILTER
* The bias diode's noise would reach the load seven times over, so its gate line is bypassed.
xnbbypass nb_pa vss cap_cmim w=25.8u l=25.8u  ; 1 pF, pole near 45 MHz with the bias diode

* REPLICA
xreplica cr vr vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 1/16 of the input device
xrepcascode vr vcp cr vdd sg13_lv_pmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; same density as the cascode, so cr tracks c
xrepsink vr nb_pa vss vss sg13_lv_nmos w=7u l=1u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u  ; 10.5 uA, a little under 1/16, so pa sits a few mV above in and the servo never rails

* CASCODE AND STEAL BIASES
xcpsink vcp nb_pa vss vss sg13_lv_nmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u  ; 2 uA
xcpbypass vcp vdd cap_cmim w=26u l=26u  ; holds the cascode gate, which otherwise follows its source
xcpdiode vcp vcp vdd vdd sg13_lv_pmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long, so vcp leaves about 190 mV across the input device
xcnsource vcn vcp vdd vdd sg13_lv_pmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 2 uA copy of the vcp diode
xcnbypass vcn vss cap_cmim w=18u l=18u  ; holds the load cascode gate
xcndiode vcn vcn vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long, so the load keeps about 95 mV
xstsource nst vcp vdd vdd sg13_lv_pmos w=0.75u l=0.8u as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; 2.5 x the vcp diode, 5 uA
xstbypass nst vss cap_cmim w=32u l=32u  ; the steal copies its reference noise some 20 times over
xstdiode nst nst vss vss sg13_lv_nmos w=0.75u l=2u as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; same length as the steal device

* RESET GATE
* The reset device copies xgateref at Vds = 0, so its resistance tracks ib_fb and the input level.
xfbdiode ib_fb ib_fb vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; long, weak inversion at 0.1 uA
xfbmirror vgf ib_fb vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; copy of ib_fb
xgateref vgf vgf vr vr sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; twice the reset width for about 1.1 Mohm
xcgate vgf vr cap_cmim w=8u l=8u  ; holds vgf against the reset's gate coupling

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
xbleed armac vss vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; off, tens of microseconds with xcouple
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
xsink in og sd vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; small for low capacitance at in
xdegen sd vdd vss vss sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; about 110 kohm in triode, flattens the sink gm

.ends auccfd_csa_core
