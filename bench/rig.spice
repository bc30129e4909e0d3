.subckt gopal_rig vin endrive vout sense feed

* reference and enable through their source impedances
vreference refdrive 0 0.8
rreference refdrive vref 10k
renable endrive en 1k

xdut vin 0 en vref vout sense gopal_ldo

* load mirror, 1:1, so vout is never pulled below ground
xdiode feed feed 0 0 sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20
+ ad=29 as=63.8 pd=205.8 ps=226.4
xsink vout feed 0 0 sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20
+ ad=29 as=63.8 pd=205.8 ps=226.4

.ends gopal_rig
