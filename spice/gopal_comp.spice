.subckt gopal_comp gate vout vss

* nulling resistor, about 2.3 kOhm, keeps the zero above the full-load crossover
xrz gate mid vss sky130_fd_pr__res_high_po w=1 l=5

* miller capacitor, 12 pF, bottom plate on the low-impedance output
xcc mid vout sky130_fd_pr__cap_mim_m3_1 w=77 l=78

* wiring
cwmid mid vss 20f
.ends gopal_comp
