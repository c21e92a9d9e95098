.subckt auccfd_arm pa arm thr4 thr3 thr2 thr1 thr0 ib_dac vdd vss nb_disc
.ends auccfd_arm
