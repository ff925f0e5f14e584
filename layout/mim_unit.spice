* one c0 unit
.subckt mim_unit top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75
.ends mim_unit
