.subckt gopal_ea vin vss inp inn ibias isense gate
xinp diode inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xinn drain inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
xmd diode diode srcd srcd sky130_fd_pr__pfet_01v8 w=37.5 l=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
xmo gate diode srco srco sky130_fd_pr__pfet_01v8 w=37.5 l=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
xrd vin srcd vss sky130_fd_pr__res_high_po w=1 l=22 ; mirror degeneration
xro vin srco vss sky130_fd_pr__res_high_po w=1 l=22
xcas gate cascode drain vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xnb pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb0 vin srcb0 vss sky130_fd_pr__res_high_po w=0.69 l=125
xpb0 pbias pbias srcb0 srcb0 sky130_fd_pr__pfet_01v8 w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrb1 vin srcb1 vss sky130_fd_pr__res_high_po w=0.69 l=125
xpb1 cascode pbias srcb1 srcb1 sky130_fd_pr__pfet_01v8 w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrb2 vin srcb2 vss sky130_fd_pr__res_high_po w=0.69 l=125
xpb2 drain pbias srcb2 srcb2 sky130_fd_pr__pfet_01v8 w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xffs ffs ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb4 vin srcb4 vss sky130_fd_pr__res_high_po w=0.69 l=125
xpb4 drain pbias srcb4 srcb4 sky130_fd_pr__pfet_01v8 w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
c1 diode vss 20f
xsd isense isense vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4
xsc limit isense vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4
.ends
