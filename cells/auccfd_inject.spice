.subckt auccfd_inject in vcal strobe vdd vss

* INJECTION CAPACITOR
* 2.52u square: 9.5 fF of area and 0.4 fF of edge, 10 fF with vcal = 100 mV for 1 fC
xcinj in plate cap_cmim w=2.52u l=2.52u

* BOTTOM-PLATE SWITCHES
xon plate strobe vcal vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff plate strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STROBE INVERTER
xinvp strobe_b strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn strobe_b strobe vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends auccfd_inject
