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
* drawn as ten pieces of 29.13 um, which keep the 300 um bar's resistance with their nine more heads
xrcb1 cbias rcb1 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
xrcb2 rcb1 rcb2 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
xrcb3 rcb2 rcb3 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
xrcb4 rcb3 rcb4 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
xrcb5 rcb4 rcb5 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
xrcb6 rcb5 rcb6 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
xrcb7 rcb6 rcb7 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
xrcb8 rcb7 rcb8 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
xrcb9 rcb8 rcb9 vss sky130_fd_pr__res_high_po w=0.35 l=29.13
xrcb10 rcb9 vss vss sky130_fd_pr__res_high_po w=0.35 l=29.13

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

* protection bias line, off with en low
* 0.3 uA at slow to 0.9 uA at fast; the dead band and the slope path's idle current are
* ratios of it. Half of it, from two such pfets in series, halved the dead band: the
* limit then acted from 2.1 mA in regulation at ff and 100 C, where the dropout rose to
* 255 mV, and the supply rejection there fell to 48 dB
xbiasp nbias enb vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbiasn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasm pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasd pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate pull-up, shared by the current limit and the slope path
* pull rests within about 60 mV of vin while xpullc's four units of the bias line outrun
* xslopem's idle two; at nine against eight the dead band was lost to channel-length
* modulation, pull sat 0.4 V below vin and the supply rejection fell to 37 dB
* l=0.25: at l=0.35 the pfet's threshold is near 0.93 V and the pull-up gave 9 uA; at
* l=0.18 it leaked 20 nA into the gate at ff and 100 C, as much as the gate hold
* sixteen times xpulld, so the limit's detector need not fight the amplifier's full sink
xpulld pull pull vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull gate pull vin vin sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xpullc pull pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.45 pd=10.32 ps=12.9

* current limit from a replica finger of its own
* the amplifier's replica is capped near 12 uA, so this finger is separate; its cascode on
* cbias holds its drain at the pass device's drain voltage, so it reads the pass current
* in dropout as well, and the limit needs no knowledge of vout
xlimrep limd gate vin vin sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlimc limit cbias limd limd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
* cascode bypass
* with vout shorted cbias sits at vss, and xlimc alone held limd 0.9 to 1.2 V up, so the
* replica saw 0.4 to 1.1 V against the pass device's 1.6 to 2.0 V and under-read 1.4 to
* 2.3 times, the most when cold. Low-threshold, so that with its gate on a shorted vout it
* lets limd down to the limit node; in regulation and dropout limd sits at vout and it is off
xlimbypass limit vout limd limd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 36.5 kOhm against the detector's threshold: a 1 Ohm short draws 4.2 to 9.4 mA over every
* corner, and in regulation vout leaves its 1% band from 2.9 mA (ff, 1.62 V, 100 C, res high)
* drawn as three pieces of 24.75 um
xlimres1 limit lim1 vss sky130_fd_pr__res_high_po w=0.69 l=24.75
xlimres2 lim1 lim2 vss sky130_fd_pr__res_high_po w=0.69 l=24.75
xlimres3 lim2 vss vss sky130_fd_pr__res_high_po w=0.69 l=24.75
xlimdet pull limit vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* lag on the limit node
* with vout shorted the gate is resistive above about 3 MHz, and the limit's loop crossed
* near 100 MHz, past the pull node's pole, and rang. Above 1 MHz these leave the limit node
* a tenth of its resistance, so the loop crosses at 11 to 35 MHz with 49 to 66 degrees
* (extracted), while the DC gain that holds the limit against the amplifier's sink stays
xlimcc1 limit lag sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xlimcc2 limit lag sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xlimrz lag vss vss sky130_fd_pr__res_high_po w=1.41 l=20

* slope path
* a rise of vout faster than about 0.04 V/us at slow to 0.11 V/us at fast lifts the diode's
* current past the dead band and pulls the gate up, so the output climbs slowly when a
* short is released and the loop catches it; 2 pF in one unit of 30 um
* no capacitor from vin: a dip pulled the diode's node 0.2 V below its bias, and it then
* acted only a third of a microsecond after vin came back
xslc vout slope sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* a quarter of the bias line, so xslopem idles at half of xpullc's current
xslopeb slope pbias vin vin sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsloped slope slope vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslopem pull slope vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* headroom sense
* as vout comes within about 0.1 V of vin (a dip, a ramp, deep dropout) xtd, which sees
* xbiasd's bias from vout, feeds the slope diode and closes the dead band, so the slope
* path acts on the first rise when vin comes back; at 50 uA it also holds vout 75 to
* 90 mV below vin, which sets the dropout at 100 C (133 mV at slow, against 43 without
* it); at l=2 the dip still peaked at 1.30 V at fast
xtd slope pbias vout vin sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends gopal_pass
