.subckt gopal_comp gate vout vss

* nulling resistor, 6.6 kOhm
* its zero sits near 3.4 MHz, above the full-load crossover and close enough to lift light-load phase
xrz gate mid vss sky130_fd_pr__res_high_po w=1 l=19.5

* miller capacitor, 7 pF in four units of the kit's largest size, bottom plate on the low-impedance output
xcc_1 mid vout sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcc_2 mid vout sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcc_3 mid vout sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcc_4 mid vout sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5

.ends gopal_comp
