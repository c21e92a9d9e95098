.subckt auccfd_arm pa arm thr4 thr3 thr2 thr1 thr0 ib_dac vdd vss nb_disc

* REFERENCE LEVEL
* Both comparator inputs sit one Vgs below vdd, which leaves the input pair room for a 0.3 V load drop.
* The DAC steers its current between the reference resistor and this node, so the follower current never
* changes with the code. The follower keeps the node stiff against kickback from the input pair, which
* otherwise retriggers the comparator on the slow tail.
xtop vdd vdd top vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; follower, 1/gm about 6k at 5 uA
xtsk top nb_disc vss vss sg13_lv_nmos w=1.1u l=1u as=0.374p ad=0.374p ps=2.88u pd=2.88u ; 2 uA floor

* INPUT COUPLING
xcc pa sig cap_cmim w=9u l=9u ; 120 fF
xprep pgate pgate top vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; replica at 0.1 uA
xpres sig pgate rest vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 1/270 of the replica, about 100M
xpsnk pgate ib_dac vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.1 uA into the replica

* REST LEVEL
* The signal input rests eight units below the follower, so code 0 sits about 1 fC below zero and 1 fC
* falls near mid-scale, with room for the offset on both sides.
xrrest top rest vdd rppd w=1u l=58u ; matched to xrref
xrestm rest ib_dac vss vss sg13_lv_nmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u ; eight units

* DAC REFERENCE
xdref ib_dac ib_dac vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.1 uA unit, long for matching
xrref top ref vdd rppd w=1u l=58u ; 15.7k, about 0.15 fC a code

* BIT INVERTERS
xi0n t0b thr0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xi0p t0b thr0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xi1n t1b thr1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xi1p t1b thr1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xi2n t2b thr2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xi2p t2b thr2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xi3n t3b thr3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xi3p t3b thr3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xi4n t4b thr4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xi4p t4b thr4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum

* DAC
xb0s ref thr0 b0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch, small for low injection
xb0d top t0b b0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb0m b0 ib_dac vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit
xb1s ref thr1 b1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb1d top t1b b1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb1m b1 ib_dac vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; two units
xb2s ref thr2 b2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb2d top t2b b2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb2m b2 ib_dac vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; four units
xb3s ref thr3 b3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb3d top t3b b3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb3m b3 ib_dac vss vss sg13_lv_nmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u ; eight units
xb4s ref thr4 b4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb4d top t4b b4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb4m b4 ib_dac vss vss sg13_lv_nmos w=16u l=4u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u ; sixteen units

* HYSTERESIS
* Two thirds of a unit go to the reference while arm is low, so the threshold drops by about 0.1 fC once the comparator has fired.
xhys ref armb hy vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xhyd top arm hy vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xhym hy ib_dac vss vss sg13_lv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two thirds of a unit

* INPUT PAIR
xin1 on ref tin vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 2 um2, 0.35 fC rms offset against speed
xin2 op sig tin vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; matched to xin1
xtin tin nb_disc vss vss sg13_lv_nmos w=7.4u l=1u as=2.516p ad=2.516p ps=15.48u pd=15.48u ; 14 uA, drain above the reference diode
xrlp vdd on vdd rppd w=0.5u l=83u ; 43k, 0.3 V drop for a gain of 5
xrln vdd op vdd rppd w=0.5u l=83u ; matched to xrlp

* DIFFERENTIAL TO CMOS
* Small mirrors, because the output node capacitance and not the gain sets the delay here.
xcmp1 dp op tcmp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, its offset is divided by the first gain
xcmp2 dn on tcmp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xcmp1
xtcmp tcmp nb_disc vss vss sg13_lv_nmos w=7.2u l=1u as=2.448p ad=2.448p ps=15.08u pd=15.08u ; 9 uA, the rest of the budget goes to speed here
xldp dp dp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode load
xldn dn dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode load
xmup cmp dp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1:1 pull-up
xmdn mir dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1:1 to the sink mirror
xmnd mir mir vss vss sg13_lv_nmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sink mirror diode
xmns cmp mir vss vss sg13_lv_nmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pull-down, equal to the diode

* OUTPUT
xbfn armb cmp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load on the converter
xbfp armb cmp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; trip near the converter balance level
xoun arm armb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the zcd latch, 20 fF and one inverter
xoup arm armb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos

.ends auccfd_arm
