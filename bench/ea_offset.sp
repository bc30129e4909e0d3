Gopal amplifier offset: the amplifier alone, closed through the pass device and a divider
.param iload=50u
.param ibias_feed=2u
.include ../spice/gopal_cout.spice

vsupply vin 0 pwl(0 0 10u {vdd})

* ibias from a pfet copy on vin, as the bias block delivers it
ifeed pg 0 {ibias_feed}
xfeed pg pg vin vin sky130_fd_pr__pfet_01v8 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcopy ibias pg vin vin sky130_fd_pr__pfet_01v8 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* reference through its source resistance
vreference refdrive 0 0.8
rreference refdrive vref 10k

xdut vin 0 fb vref ibias isense gate gopal_ea

* pass device and its replica, which feeds isense at light load as in the regulator
xpass vout gate vin vin sky130_fd_pr__pfet_01v8 w=1500 l=0.18 nf=250
+ ad=217.5 as=219.24 pd=1572.5 ps=1585.08
xreplica isense gate vin vin sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* miller capacitor and nulling resistor
xnull gate mid 0 sky130_fd_pr__res_high_po w=1 l=19.5
xmiller_1 mid vout sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xmiller_2 mid vout sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xmiller_3 mid vout sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xmiller_4 mid vout sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5

* divider, fb at two thirds of vout
xtop vout fb 0 sky130_fd_pr__res_high_po w=2.85 l=88
xbottom1 fb tap 0 sky130_fd_pr__res_high_po w=2.85 l=88
xbottom2 tap 0 0 sky130_fd_pr__res_high_po w=2.85 l=88

* load mirror and output capacitor
iload 0 load {iload}
xdiode load load 0 0 sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad=29 as=63.8 pd=205.8 ps=226.4
xsink vout load 0 0 sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad=29 as=63.8 pd=205.8 ps=226.4
xcout vout 0 gopal_cout

.control
set num_threads=1
save v(vout) v(fb) v(vref)
tran 100n 200u
meas tran fb_end avg v(fb) from=180u to=200u
meas tran vref_end avg v(vref) from=180u to=200u
meas tran vout_end avg v(vout) from=180u to=200u
let offset_mv = (fb_end - vref_end) * 1000
echo "offset_mv = $&offset_mv"
echo "vout_v = $&vout_end"
.endc
.end
