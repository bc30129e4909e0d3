.subckt gopal_ea vin vss inp inn ibias isense gate

* mirror source resistors, 7.6 kOhm, near 27 mV at 3.5 uA
* 182 um2 each, so their mismatch stays below the mirror's at gm R near 1;
* two pieces each, as drawn, since every piece adds its own contact heads
xrd_1 vin srcd_1 vss sky130_fd_pr__res_high_po w=2.85 l=32
xrd_2 srcd_1 srcd vss sky130_fd_pr__res_high_po w=2.85 l=32
xro_1 vin srco_1 vss sky130_fd_pr__res_high_po w=2.85 l=32
xro_2 srco_1 srco vss sky130_fd_pr__res_high_po w=2.85 l=32

* mirror, 240 um2 each
* l=1 and w/l of 240 hold vsg near 1.15 V at sf, 1.62 V and -40 C, 50 mV below l=2,
* which the pair needs as drain headroom: at l=2 its diode side sat 190 mV above the tail
* there, near its knee, and the supply rejection and the adaptive tail's own loop broke
xmd diode diode srcd srcd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22
xmo gate diode srco srco sky130_fd_pr__pfet_01v8 w=240 l=1 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22

* pair, 160 um2 each for 0.43 mV vt sigma
* long and narrow so vgs is 0.63 V at the slow corner and the tail sits near 0.15 V
xinp diode inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinn drain inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* output cascode, 40 dB more gain than the bare pair
* xcd at 3 um against its 64 um holds drain within a few mV of diode at full load, where the
* adaptive tail's own loop is most sensitive to the pair's balance
xcas gate cascode drain vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=73.16 ps=91.45

* cascode bias
* xcd lifts cascode one vgs above diode, and xpb2 puts the same current back
* into drain, so the pair stays balanced. xpb1 and xpb2 hang on their own
* bias line: fed from the mirror, the cascode stayed off with vout at 0 V and
* the amplifier never started after a late enable. Each source resistor is
* four pieces, as drawn.
xnb pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb0_1 vin srcb0_1 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xrb0_2 srcb0_1 srcb0_2 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xrb0_3 srcb0_2 srcb0_3 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xrb0_4 srcb0_3 srcb0 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xpb0 pbias pbias srcb0 srcb0 sky130_fd_pr__pfet_01v8 w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrb1_1 vin srcb1_1 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xrb1_2 srcb1_1 srcb1_2 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xrb1_3 srcb1_2 srcb1_3 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xrb1_4 srcb1_3 srcb1 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xrb2_1 vin srcb2_1 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xrb2_2 srcb2_1 srcb2_2 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xrb2_3 srcb2_2 srcb2_3 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xrb2_4 srcb2_3 srcb2 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xpb1 cascode pbias srcb1 srcb1 sky130_fd_pr__pfet_01v8 w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpb2 drain pbias srcb2 srcb2 sky130_fd_pr__pfet_01v8 w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xcd cascode cascode diode vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ibias diode, w/l of 2 so the tail saturates below 0.1 V, l=4 for the ratio
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed tail, four units of xref, 8 uA
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* adaptive tail
* xsc is 1.5 times xsd, but its drain is the tail near 0.15 V, so the copy runs at
* about 1.37 times the replica current, 11 uA at 2 mA; twice gave 6.3 dB of gain margin at slow
xsd sensed sensed vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xsc tail sensed vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* replica limit
* xlim over xsd copies the xla over xlb stack at 28 times its current, so the replica stops
* near 10 to 12 uA in dropout and start-up, and isense then rises and starves it through its cascode
xlim isense lbias sensed vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xrb3_1 vin srcb3_1 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xrb3_2 srcb3_1 srcb3_2 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xrb3_3 srcb3_2 srcb3_3 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xrb3_4 srcb3_3 srcb3 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xpb3 lbias pbias srcb3 srcb3 sky130_fd_pr__pfet_01v8 w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xla lbias lbias lmid vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb lmid lmid vss vss sky130_fd_pr__nfet_01v8 w=1.43 l=1 nf=1 ad=0.4147 as=0.4147 pd=3.44 ps=3.44

* supply feed-forward
* 7 pF from vin into the gate through the common-gate xff, so the gate follows vin
* above the loop's own rejection; xpb4 returns xff's 0.5 uA to the pair's drain side
xcff_1 ffs vin sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcff_2 ffs vin sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcff_3 ffs vin sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcff_4 ffs vin sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xff gate ibias ffs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xffs ffs ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb4_1 vin srcb4_1 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xrb4_2 srcb4_1 srcb4_2 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xrb4_3 srcb4_2 srcb4_3 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xrb4_4 srcb4_3 srcb4 vss sky130_fd_pr__res_high_po w=0.69 l=31.25
xpb4 drain pbias srcb4 srcb4 sky130_fd_pr__pfet_01v8 w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* feed-forward clamp
* a supply ramp lifts ffs with vin and cuts xff off, and 0.5 uA alone took 15 us
* to bring it back; the diode stops ffs near 0.5 V and idles far below xffs's current
xfc ffs ffs vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gopal_ea
