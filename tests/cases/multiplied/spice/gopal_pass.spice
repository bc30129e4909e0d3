.subckt gopal_pass vin en gate vout isense
xpass vout gate vin vin sky130_fd_pr__pfet_01v8 w=2000 l=0.15 nf=1
xrep isense gate vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1
.ends gopal_pass
