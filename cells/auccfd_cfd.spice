.subckt auccfd_cfd pa dp dn vcm dly1 dly0 vdd vss
.ends auccfd_cfd
