.subckt gopal_pass vin vss en gate vout isense

* pass device, 250 fingers of 6 um
* 1.5 mm carries 2 mA at 0.24 V with the gate at its 0.3 V floor, slow corner at -40 C
xpass vout gate vin vin sky130_fd_pr__pfet_01v8 w=1500 l=0.15 nf=250
+ ad=217.5 as=219.24 pd=1572.5 ps=1585.08

* replica, one finger of the pass device, so N = 250
xrep isense gate vin vin sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* gate hold while disabled
* short and narrow: it only has to beat the amplifier's off-state leakage
xhold gate en vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* wiring
cwgate gate vin 150f
cwout vout vin 100f
cwsense isense vin 10f
.ends gopal_pass
