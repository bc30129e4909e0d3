.subckt gopal_pass vin vss en gate vout isense

* pass device, 250 fingers of 6 um
* 1.5 mm carries 2 mA at 0.24 V with the gate at its 0.3 V floor, slow corner at -40 C
* l=0.18 because the minimum length leaks 100 uA at ff and 100 C with the gate at vin,
* which held vout up while disabled; 0.18 leaks 0.5 uA and costs 15 mV of dropout
xpass vout gate vin vin sky130_fd_pr__pfet_01v8 w=1500 l=0.18 nf=250
+ ad=217.5 as=219.24 pd=1572.5 ps=1585.08

* replica, one finger of the pass device, so N = 250
xrep replica gate vin vin sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* replica cascode
* holds the replica's drain within 0.2 V of vout, so the replica and the pass
* device see nearly the same vds; without it the replica ran at 1/100
xrc isense cbias replica replica sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=2
+ ad=2.61 as=5.22 pd=18.58 ps=37.16

* cascode bias, one vsg below vout
* 300 kOhm, so 0.4 uA at slow and -40 C, where cbias sits near 0.12 V, to 1.2 uA at fast
xcb cbias cbias vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcb cbias vss vss sky130_fd_pr__res_high_po w=0.35 l=300

* enable restore
* en may stand at 1.62 V under a 1.98 V supply, so the first inverter's pfet is
* long and weak, which holds its crowbar current down, and the second swings on vin
xenp enb en vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullp en_full enb vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfulln en_full enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-on default
* while vin ramps with en low, the weak first pfet cannot lift enb, so the output
* was left free; the capacitors start enb at vin and en_full at vss
* xcenf is 0.8 pF because below about 0.6 V of supply the leakage of the fast pfets
* lifted en_full by 0.2 V and kept xhold off, which let vout reach 145 mV at fs and 100 C
xcenb enb vin sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcenf en_full vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate hold while disabled
* short and narrow: it only has to beat the amplifier's off-state leakage
xhold gate en_full vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* output pull-down while disabled
* w=8 so that it holds the fast pass device's leakage down from about 0.6 V of supply
xoff vout enb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* protection bias, off with en low
* 0.3 uA at slow to 0.9 uA at fast; every threshold below is a ratio of this line
xbiasp nbias enb vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbiasn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasm pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasd pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=10 l=2 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48

* gate pull-up for the current limit and the slope limit, 16 times
* l=0.18 so it still conducts at 1.2 V of supply at sf and -40 C; l=0.15 leaked
* 2 uA into the gate at ff and 100 C
xpulld pull pull vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull gate pull vin vin sky130_fd_pr__pfet_01v8 w=32 l=0.18 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
* 0.6 of the bias line, three times what xslopem draws at idle, so pull rests at vin;
* at 1.5 times pull sat 0.16 V below vin at fs and 100 C and xpull leaked 90 nA
xpullc pull pbias vin vin sky130_fd_pr__pfet_01v8 w=6 l=2 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32

* current limit
* the replica above is capped near 12 uA by the limiter in gopal_ea, which is 3 mA
* of pass current, so the limit senses its own finger; its drain sits on the sense
* resistor, near the pass device's drain voltage during a short
xlimrep limit gate vin vin sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 40 kOhm against the detector's threshold: 4.9 to 8.0 mA at the corners
xlimres limit vss vss sky130_fd_pr__res_high_po w=0.69 l=84
* with vout above one threshold the limit is off, so it cannot clip the load step
* or the dropout, where the finger reads high with its drain at vss
xlimoff limit vout vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimdet pull limit vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slope limit
* 4 pF through 4 and 16 times acts as 250 pF of Miller capacitance on a rising vout,
* so the output rises at about 0.1 V/us against the amplifier's full sink
xslopec1 vout slope sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xslopec2 vout slope sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xslopec3 vout slope sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xslopec4 vout slope sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* a twentieth of the bias line keeps the diode at its threshold; idle, it acted only
* after vout had risen 0.5 V
xslopeb1 slope pbias slopeb vin sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslopeb2 slopeb pbias vin vin sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsloped slope slope vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslopem pull slope vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* headroom clamp
* holds vout about 0.17 V below vin while the amplifier has no headroom and drives
* the gate to its floor: 4 times the bias diode's width against 1/20 of the bias
* line and 1/64 of the clamp current
xheadp headroom pbias vout vout sky130_fd_pr__pfet_01v8 w=40 l=2 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xheadd headroom headroom vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* without the bleed the diode's residual current held the gate up for microseconds
* after a release, and the clamp rang
xheadb headroom nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* clamp gain of 64 in all; at 256 the headroom node ran at a few nA with a pole near
* 200 kHz and the clamp oscillated, at 16 it let vout reach 1.30 V at sf and -40 C
xheadm clamp headroom vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* its own mirror, away from xpullc, so its gain is that of its current alone
xclampd clamp clamp vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp gate clamp vin vin sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22

* wiring
cwgate gate vin 150f
cwout vout vin 100f
cwsense isense vin 10f
cwenb enb vss 5f
cwenfull en_full vss 5f
cwreplica replica vin 5f
cwcbias cbias vss 5f
cwnbias nbias vss 5f
cwpbias pbias vin 5f
cwpull pull vin 5f
cwlimit limit vss 5f
cwslope slope vss 5f
cwslopeb slopeb vin 2f
cwheadroom headroom vss 5f
cwclamp clamp vin 5f
.ends gopal_pass
