.subckt gopal_ea vin vss inp inn ibias isense gate
xinp diode inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xinn gate inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
xmd diode diode srcd srcd sky130_fd_pr__pfet_01v8 w=37.5 l=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
xrd vin srcd vss sky130_fd_pr__res_high_po w=1 l=22 ; mirror degeneration
xro vin srco vss sky130_fd_pr__res_high_po w=1 l=22
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
c1 diode vss 20f
xsd isense isense vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4
xsc limit isense vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4
.ends
