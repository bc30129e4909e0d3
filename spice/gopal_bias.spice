.subckt gopal_bias vin vss en ibias

* enable restore
* en may stand at 1.62 V under a 1.98 V supply, so the first inverter's pfet is
* long and weak, which holds its crowbar current down, and the second swings on vin
xinvp enb en vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullp en_full enb vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfulln en_full enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-on default
* while vin ramps with en low, the weak first pfet cannot lift enb, which left the
* disable switches off; the capacitors start enb at vin and en_full at vss
xcenb enb vin sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcenf en_full vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* pmos mirror and output copy, 1:1:1
* w l of 18 um2 for about 1.4 mV of threshold sigma, l=3 for output resistance
* two fingers each, drawn in common centroid with the drains outside
xpa ng pg vin vin sky130_fd_pr__pfet_01v8 w=6 l=3 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58
xpb pg pg vin vin sky130_fd_pr__pfet_01v8 w=6 l=3 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58
xpo ibias pg vin vin sky130_fd_pr__pfet_01v8 w=6 l=3 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58

* nmos pair, one unit against eight (K = 8)
* unit w=20 l=2 holds gm/id near 22 at 2 uA, l=2 to keep drain-induced shift small
xna ng ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnb1 pg ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnb2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnb3 pg ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnb4 pg ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnb5 pg ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnb6 pg ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnb7 pg ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnb8 pg ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* source resistor, four units in series
* about 36 kOhm in all, which sets n UT ln(8) / R to 2.0 uA at typical
xr1 rs r1 vss sky130_fd_pr__res_high_po w=1.41 l=37.5
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=37.5
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=37.5
xr4 r3 vss vss sky130_fd_pr__res_high_po w=1.41 l=37.5

* start-up pull-up
* the stack is the only start-up current left once running, about 0.16 uA at typical
* and 0.24 uA at fast. w=0.5 because w=0.42 at l=20 has a negative pclm at ss and
* fails the model check.
xsp1 sp1 enb vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp2 sp2 enb sp1 vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp3 sp3 enb sp2 vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp4 sense enb sp3 vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up sensor, a quarter of xna, outruns the pull-up once the core passes about 0.6 uA
xsn sense ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up kick, l=4 holds the ibias overshoot at enable near 5.5 uA
xsk pg sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* disable switches, l=0.5 for low leakage while off
xoffp pg en_full vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffs sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
