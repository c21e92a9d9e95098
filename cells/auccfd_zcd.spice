.subckt auccfd_zcd zp zn arm hit vdd vss nb_disc

* BIAS FILTER
* The mirrors take nb_disc through an RC of some 0.1 us. The converter sink's gate charge follows
* cmp, and on the shared bias line that step slowed the arming comparator by up to 1.5 ns at ss_hot.
* A resistor rather than a triode device, since the pixel's operating point has to converge with
* the supply stepped.
xrbias nb_disc nb_zcd vdd rppd w=0.5u l=192u ; 100k
xcbias nb_zcd vss cap_cmim w=20u l=20u ; 620 fF beside the mirror gates

* THRESHOLD REFERENCE
* The taps sit near the input common mode, so the threshold pair has the headroom of the signal pair.
* The mux returns the threshold pair to a tap 8 mV below xref, not to xref itself. The comparator then
* returns 8 mV before the zero crossing, which cancels most of its slope-dependent lag between 2 and 20 fC.
xtref yref nb_zcd vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 3 uA through the divider
xrtop vdd xref vdd rppd w=0.5u l=230u ; 120k drops 0.3 V to the input common mode
xrret xref xret vdd rppd w=0.5u l=4.88u ; 2.6k, return tap
xrthr xret yref vdd rppd w=0.5u l=19.52u ; 10.4k, with xrret sets the 40 mV threshold

* THRESHOLD MUX
* The gate is switched between taps rather than the resistor shorted, so no current flows in the on switch.
xmuxy gb trig yref vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; idle, threshold applied
xmuxx gb trigb xret vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fired, return tap

* INPUT PAIRS
xsig1 on zp tsig vss sg13_lv_nmos w=3u l=0.25u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; weak inversion at 0.63 V common mode, ss_cold
xsig2 op zn tsig vss sg13_lv_nmos w=3u l=0.25u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matched to xsig1
xthr1 on gb tthr vss sg13_lv_nmos w=3u l=0.25u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; copy of the signal pair, so the threshold is a plain voltage
xthr2 op xref tthr vss sg13_lv_nmos w=3u l=0.25u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matched to xthr1
xtsig tsig nb_zcd vss vss sg13_lv_nmos w=9.6u l=1u ng=2 as=1.824p ad=3.264p ps=13.92u pd=20.56u ; 16 uA tail, 12 uA nominal plus the drain 0.2 V above the diode
xtthr tthr nb_zcd vss vss sg13_lv_nmos w=9.6u l=1u ng=2 as=1.824p ad=3.264p ps=13.92u pd=20.56u ; 16 uA tail
xrlp vdd on vdd rppd w=0.5u l=36u ; 18.75k, 0.3 V drop, a gain near 4 and half the time constant of 37.5k
xrln vdd op vdd rppd w=0.5u l=36u ; matched to xrlp

* SECOND GAIN STAGE
xamp1 an op tamp vss sg13_lv_nmos w=1u l=0.18u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; divides the converter offset by its gain
xamp2 ap on tamp vss sg13_lv_nmos w=1u l=0.18u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xamp1
xtamp tamp nb_zcd vss vss sg13_lv_nmos w=9.6u l=1u ng=2 as=1.824p ad=3.264p ps=13.92u pd=20.56u ; 16 uA tail, for speed with wiring on its loads
xrap vdd ap vdd rppd w=0.5u l=24u ; 12.5k, 0.1 V drop
xran vdd an vdd rppd w=0.5u l=24u ; matched to xrap

* DIFFERENTIAL TO CMOS
* At balance the gate of xcs sits at the diode voltage. With four times the diode width and twice the tail
* current in its sink, xcs trips at zero input at every corner, and no inverter threshold enters the decision.
* The doubled sink pulls cmp down faster on the return edge and costs no idle current.
* The return to rest at the zero crossing turns the mirror on, which is the fast direction.
xcmp1 o1 ap tcmp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, its offset is divided by the first two gains
xcmp2 dd an tcmp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xcmp1
xtcmp tcmp nb_zcd vss vss sg13_lv_nmos w=9.6u l=1u ng=2 as=1.824p ad=3.264p ps=13.92u pd=20.56u ; 16 uA tail, so the Miller-loaded gate of xcs still slews with 10 fF of wiring
xld dd dd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode
xlo o1 dd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror, equal to the diode
xcs cmp o1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; four times the diode for the sink's current
xsk cmp nb_zcd vss vss sg13_lv_nmos w=19.2u l=1u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u ; 32 uA, flows only while fired

* BUFFERS
xbfn trigb cmp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; trips low enough that a small underdrive still sets seen
xbfp trigb cmp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; trips high, early on the falling return edge
xtgn trig trigb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xtgp trig trigb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos

* HIT LATCH
* seen = arm and (trig or seen), hit = arm and ((trigb and seen) or hit)
* hit sets on the return edge only after seen has caught the underdrive, and arm low clears both.
xsn1 seenb arm sx vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, doubled
xsn2 sx trig vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, doubled
xsn3 sx seen vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, doubled
xsp1 seenb arm vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; single device to vdd
xsp2 seenb trig sy vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, doubled
xsp3 sy seen vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, doubled
xsin seen seenb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xsip seen seenb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
xhn1 hitb arm hx vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; three in series, for the return edge
xhn2 hx trigb hz vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; three in series, for the return edge
xhn3 hz seen vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; three in series, for the return edge
xhn4 hx hit vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; hold path, two in series
xhp1 hitb arm vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; single device to vdd
xhp2 hitb hit hy vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series with the parallel pair
xhp3 hy trigb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parallel pair
xhp4 hy seen vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parallel pair

* OUTPUT
xhon hit hitb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; falling edge not timed
xhop hit hitb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; rising edge into 20 fF, an inverter and the wiring

.ends auccfd_zcd
