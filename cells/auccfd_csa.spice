.subckt auccfd_csa in pa vdd vss nb_pa ib_fb
.ends auccfd_csa
