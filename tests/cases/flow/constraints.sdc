current_design auccfd_trim
create_clock -name strobe -period 500.0000 -waveform {0.0000 100.0000} [get_ports {strobe}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set sta_preset_clear_arcs_enabled 1
