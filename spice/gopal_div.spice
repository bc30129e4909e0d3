.subckt gopal_div sense fb vss

* three 10 kOhm units, 250 um2 each for 0.13% unit sigma, 40 uA at 1.2 V
xtop sense fb vss sky130_fd_pr__res_high_po w=2.85 l=88
xbot1 fb mid vss sky130_fd_pr__res_high_po w=2.85 l=88
xbot2 mid vss vss sky130_fd_pr__res_high_po w=2.85 l=88
.ends gopal_div
