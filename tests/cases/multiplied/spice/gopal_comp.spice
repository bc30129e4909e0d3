.subckt gopal_comp gate vout vss
xcc mid vout sky130_fd_pr__cap_mim_m3_1 w=77.4 l=77.4
.ends gopal_comp
