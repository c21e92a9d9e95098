.subckt auccfd_zcd zp zn arm hit vdd vss nb_disc
.ends auccfd_zcd
