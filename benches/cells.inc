.include cells/auccfd_csa.spice
.include cells/auccfd_cfd.spice
.include cells/auccfd_postamp.spice
.include cells/auccfd_zcd.spice
.include cells/auccfd_arm.spice
.include cells/auccfd_inject.spice
.include cells/auccfd_bias.spice
.include cells/auccfd_pixel.spice
