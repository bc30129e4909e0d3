.subckt gopal_ea vin vss inp inn ibias isense gate

* mirror source resistors, 7.3 kOhm, near 25 mV at 3.5 uA
* 182 um2 each, so their mismatch stays below the mirror's at gm R near 1
xrd vin srcd vss sky130_fd_pr__res_high_po w=2.85 l=64
xro vin srco vss sky130_fd_pr__res_high_po w=2.85 l=64

* mirror, 240 um2 each
* l=2 and w/l of 60 keep vsg near 1.2 V at the slow corner, which sets the dropout
xmd diode diode srcd srcd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9
xmo gate diode srco srco sky130_fd_pr__pfet_01v8 w=120 l=2 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9

* pair, 160 um2 each for 0.43 mV vt sigma
* long and narrow so vgs is 0.63 V at the slow corner and the tail sits near 0.15 V
xinp diode inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinn drain inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* output cascode, 40 dB more gain than the bare pair
* wider than xcd so drain stays above diode when the pair carries the adaptive tail
xcas gate cascode drain vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=73.16 ps=91.45

* cascode bias
* xcd lifts cascode one vgs above diode, and xpb2 puts the same current back
* into drain, so the pair stays balanced. xpb1 and xpb2 hang on their own
* bias line: fed from the mirror, the cascode stayed off with vout at 0 V and
* the amplifier never started after a late enable.
xnb pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb0 vin srcb0 vss sky130_fd_pr__res_high_po w=0.69 l=125
xpb0 pbias pbias srcb0 srcb0 sky130_fd_pr__pfet_01v8 w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrb1 vin srcb1 vss sky130_fd_pr__res_high_po w=0.69 l=125
xrb2 vin srcb2 vss sky130_fd_pr__res_high_po w=0.69 l=125
xpb1 cascode pbias srcb1 srcb1 sky130_fd_pr__pfet_01v8 w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpb2 drain pbias srcb2 srcb2 sky130_fd_pr__pfet_01v8 w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xcd cascode cascode diode vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ibias diode, w/l of 2 so the tail saturates below 0.1 V, l=4 for the ratio
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed tail, four units of xref, 8 uA
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* adaptive tail
* the copy is twice the replica current, 16 uA at 2 mA, so x doubles from light to full load
xsd isense isense vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xsc limit isense vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* sixteen units of xref, so the adaptive share stops near 3 to 4 times the fixed tail
xlim tail ibias limit vss sky130_fd_pr__nfet_01v8 w=128 l=4 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2

.ends gopal_ea
