.subckt auccfd_postamp dp dn zp zn vcm vdd vss nb_amp
.ends auccfd_postamp
