.subckt auccfd_arm pa arm thr4 thr3 thr2 thr1 thr0 ib_dac vdd vss nb_disc

* REFERENCE LEVEL
* Both comparator inputs sit one Vgs below vdd, which leaves the input pair room for a 0.3 V load drop.
* The DAC steers its current between the reference resistor and this node, so the follower current never
* changes with the code. The follower keeps the node stiff against kickback from the input pair, which
* otherwise retriggers the comparator on the slow tail.
xtop vdd vdd top vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; follower, 1/gm about 6k at 5 uA
xtsk top nb_disc vss vss sg13_lv_nmos w=1.1u l=1u as=0.374p ad=0.374p ps=2.88u pd=2.88u ; 2 uA floor

* INPUT COUPLING
xcc pa sig cap_cmim w=9u l=9u ; 120 fF, 0.81 of pa reaches the pair
xprep pgate pgate top vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; replica at 0.1 uA
xpres sig pgate rest vdd sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 1/133 of the replica, about 50M
xpsnk pgate ib_dac vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.1 uA into the replica

* REST LEVEL
* The signal input rests nine units below the follower, so code 0 sits about 1 fC below zero and 1 fC
* falls near mid-scale, with room for the offset on both sides.
xrrest top rest vdd rppd w=1u l=66u ; matched to xrref
xrestm restc ib_dac vss vss sg13_lv_nmos w=9u l=4u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u ; nine units
xrestc rest vcg restc vss sg13_lv_nmos w=9u l=1u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u

* DAC REFERENCE
xdref ib_dac ib_dac vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.1 uA unit, long for matching
xrref top ref vdd rppd w=1u l=66u ; 18k, about 0.16 fC a code

* CASCODE BIAS
* Every unit sits under a cascode that holds its drain within 0.1 V of the reference diode. Without it the
* units run at the follower level and, through their output conductance at 0.1 uA, carry 8 to 34% more
* than the diode, by an amount that moves with the corner.
xcbn pcas nb_disc vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 0.3 uA
xcbd pcas pcas vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbp vcg pcas vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbc vcg vcg cw vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one cascode finger
xcbu cw cw vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit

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
xb0m c0 ib_dac vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit
xb0c b0 vcg c0 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1s ref thr1 b1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb1d top t1b b1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb1m c1 ib_dac vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; two units
xb1c b1 vcg c1 vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xb2s ref thr2 b2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb2d top t2b b2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb2m c2 ib_dac vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; four units
xb2c b2 vcg c2 vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xb3s ref thr3 b3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb3d top t3b b3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb3m c3 ib_dac vss vss sg13_lv_nmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u ; eight units
xb3c b3 vcg c3 vss sg13_lv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xb4s ref thr4 b4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb4d top t4b b4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering switch
xb4m c4 ib_dac vss vss sg13_lv_nmos w=16u l=4u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u ; sixteen units
xb4c b4 vcg c4 vss sg13_lv_nmos w=16u l=1u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u

* HYSTERESIS
* The hysteresis is a charge step into the coupled input, kicked by armb through a 1:19 MIM divider.
* It holds for the coupling time constant, several microseconds, and leaves no DC loop, so the
* operating point never has to choose between a fired and a released comparator.
xhk1 armb kick cap_cmim w=1.2u l=1.2u ; 2.2 fF
xhk2 kick vss cap_cmim w=5u l=5u ; 37.5 fF
xhk3 kick sig cap_cmim w=1.2u l=1.2u ; 2.2 fF, about 0.9 mV at the input
xhkb kick vss vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; off, DC path only

* INPUT PAIR
xin1 on ref tin vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 3 um2, a larger pair slows the first stage
xin2 op sig tin vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; matched to xin1
xtin tin nb_disc vss vss sg13_lv_nmos w=10.4u l=1u as=3.536p ad=3.536p ps=21.48u pd=21.48u ; 22 uA
xrlp vdd on vdd rppd w=0.5u l=58u ; 30k, 0.3 V drop
xrln vdd op vdd rppd w=0.5u l=58u ; matched to xrlp

* DIFFERENTIAL TO CMOS
* Small mirrors, because the output node capacitance and not the gain sets the delay here.
xcmp1 dp op tcmp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; short, for a light load on the first stage
xcmp2 dn on tcmp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to xcmp1
xtcmp tcmp nb_disc vss vss sg13_lv_nmos w=7.2u l=1u as=2.448p ad=2.448p ps=15.08u pd=15.08u ; 13 uA, the rest of the budget goes to speed here
xldp dp dp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode load
xldn dn dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode load
xmup cmp dp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1:1 pull-up
xmdn mir dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1:1 to the sink mirror
xmnd mir mir vss vss sg13_lv_nmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sink mirror diode
xmns cmp mir vss vss sg13_lv_nmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pull-down, equal to the diode

* OUTPUT
xbfn armb cmp vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the pmos
xbfp armb cmp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; trip near the converter balance level
xoun arm armb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the zcd latch, 20 fF and one inverter
xoup arm armb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos

.ends auccfd_arm
