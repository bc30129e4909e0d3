Design notes
============

Each design failure met so far, with its cause and fix. Figures are from the schematic, in the run named.

Amplifier gain
--------------

A plain five-transistor amplifier gave about 46 dB in its block bench. The kit's nfet_01v8_lvt model keeps gds/ID between 0.06 and 0.24 per volt even at L = 10 um, so the bare pair cannot pass about 47 dB. An lvt cascode (xcas) was added on the output side, biased one VGS above the diode node by xcd, with xpb2 returning xcd's current into the cascode's source so the pair stays balanced. The block bench then gave 63.6 dB or more at five corners.

Amplifier start-up after a late enable
--------------------------------------

With xpb1 and xpb2 driven from the mirror's diode node, the regulation bench, which raises en after the supply ramp, left vout at 0 V. With fb at 0 V the mirror was off, so the cascode had no bias, xinn could not pull the gate down, and nothing could turn the mirror on. The cascode bias now has its own line, pbias, from a copy of the tail reference. The start-up bench's late-enable event and its project row startup_late_enable cover this.

Amplifier headroom at the slow corner
-------------------------------------

The first amplifier (pair w=64 l=2, mirror w=60 l=3) lost its gain below about 1.62 V at ss and -40 C. In ``signoff run`` the loop gain at 2 mA fell to 37 dB, psrr_10k read 12.5 dB and dropout 414 mV. Two causes added up: the mirror's VSG of about 1.25 V with its source resistor, and a cascode narrower than xcd's density, which pinched xinn once the adaptive tail doubled the pair current. The pair is now w=20 l=8, so its VGS is near 0.63 V and the tail sits near 0.15 V at the slow corner. The mirror is w=120 l=2 (W/L of 60) for a lower VSG, and the cascode is w=64. Dropout became 193 mV and pair_vds_mv 234 mV at the slow corner. The cost is that the pair runs between weak and moderate inversion (gm/ID from 8 to 19 in the budget's tables), not at 20 or more as first sized. The offset sigma is 0.77 mV from 30 samples.

Below its headroom the amplifier lets the gate fall, so vout rises before the pass device runs out of drive. At ss and -40 C with 2 mA it leaves its 1% band upward at vin = 1.40 V and peaks at 1.233 V near vin = 1.32 V (dropout bench, ss and -40 C). This lies below the specified supply range and is reported here for integrators.

Supply rejection after the headroom fix
---------------------------------------

The long pair has a lower gm/ID, so in a sign-off run of the trial design the crossover at 2 mA fell to 0.6 to 0.85 MHz and psrr_10k to 35.5 to 38.5 dB (schematic). The adaptive copy was doubled (xsc twice xsd), the Miller capacitor was cut from 12 to 7 pF, and the nulling resistor raised from 2 to 6.6 kOhm, which moves its zero near 3.4 MHz and recovers light-load phase. psrr_10k became 40.8 dB at its worst corner and the phase margin 53 degrees.

Dropout measurement
-------------------

A crossing of 0.99 of the 1.8 V output was never found when the amplifier let vout rise, and with a first trial amplifier vout ran up to vin. The dropout figure is now taken where vout first leaves 1% about its 1.8 V value, in either direction, by bench/measure.py.

Noise bench
-----------

``.noise`` aborted with no output because its input source had no AC value. The supply source now carries ``ac 1``.

Bias block
----------

Four failures were met in the bias block's own bench:

- After each enable edge, copies with equal node voltages showed ibias up to 9% apart, decaying over milliseconds. This was trapezoidal integration error, and ``.options method=gear`` in the block bench removed it.
- A start-up pull-up of l=50 failed with "could not find a valid modelname", because the kit's fet models end at l = 20.2 um. It is a stack of four l=20 devices.
- A pfet of w=0.42 l=20 gets a negative Pclm at ss, which is fatal in ngspice's model check. The kit's spinit sets ng_nomodcheck, which hid it. The stack is w=0.5.
- The first start-up kick (l=2) overshot ibias to 8.4 uA at enable. At l=4 the overshoot is 5.5 uA with the same settling.

Bias block layout
-----------------

gopal_bias is drawn by ``gopal_bias()`` in layout/gopal_core.py in three rows, each in its own tap ring, with met2 channels between them and the joins between channels in met1 columns at the left. The bottom row holds the K = 8 pair, the start-up sensor xsn and kick xsk, the disable switches xoffn and xoffs and the nfets of the enable restore, with the two 7 um MIMs (xcenb, xcenf) beside it. The middle row holds the pmos mirror, xoffp and the restore's pfets in one well on vin. The top row holds the start-up pull-up, xsp1 to xsp4 as four l=20 fingers in series in one diffusion, in a well of its own. The resistor stands at the right of the two lower rows. The bounding box is 98.6 by 51.0 um (5,030 um2).

The matching order is written in the script beside each row:

- The pair is three strips, dummy xnb1 to xnb4, dummy xna dummy, and xnb5 to xnb8 dummy, so the eight units lie symmetric about xna. Each dummy is shorted to its neighbouring column, so netgen drops it.
- The mirror devices are two fingers of 3 um each, in the order dummy, xpa xpb, xpo xpo, xpb xpa, dummy, so the three centroids coincide. Each diffusion shares its source in the middle and has a drain at each end, so every finger sees the same surroundings. The schematic now gives xpa, xpb and xpo as nf=2 with the junction areas of this arrangement, at the same w and l.
- The four resistor units (w=1.41 l=37.5) stand between a dummy at each end, joined head to head in met1, so rs and vss both leave at the top.

``strip()`` placed each gate contact on its own finger, which leaves no room for a licon on a gate shorter than about 0.6 um. With the script as it was, ``device()`` raised "no room for a 0.17 um cut" for a gate of l=0.5 (xoffn, xoffs, xoffp) and of l=0.15 (xinvn, xfulln, xfullp). For such gates the pad is now 0.4 um wide, centred on the finger, and the contact columns move out until their met1 clears it by 0.165 um. Longer gates are drawn as before, and the GDS of gopal_div and gopal_ea is unchanged polygon for polygon.

The wire-load capacitors are gone from spice/gopal_bias.spice. The planted fault tests/faults/startup_on_supply_ramp.patch removed three of them as well, so ``git apply --check`` refused it afterwards. It is regenerated against the new schematic with the same change. In a copy with it applied, ``signoff sim signoff/gopal.toml startup --corner typical`` (extracted amplifier and divider, the other leaves as schematics) printed no enable_settle_us, against 9.58 us without it, so startup_enable still fails under the fault.

Magic extracts each unit as res_high_po_1p41 with l=37.5, which the kit maps onto res_high_po at the same w and l, so the extracted resistor equals the schematic's. The extraction holds 359 fF of wiring capacitance in all, against the 180 fF of wire loads that the schematic carried. ``signoff run -j 2 signoff/gopal_bias.toml`` found no error in Magic's or KLayout's DRC, and LVS matched uniquely (25 devices and 13 nets after merging). bench/bias_startup.sp drives en through 1 kOhm with 10 ns edges into the reference alone, loaded by a copy of the amplifier's ibias diode xref. bench/measure.py takes settle_us from en's crossing of half its swing to the last exit from 1% about the mean of the last 20 us, and prints none if that mean is below 0.5 uA. Figures from that run (extracted) and from ``signoff sim signoff/gopal_bias.toml bias_startup --corner typical,slow,fast --schematic``:

========  ====================  ====================  =================  =================
Corner    Settling, extracted   Settling, schematic   ibias, extracted   ibias, schematic
========  ====================  ====================  =================  =================
typical   1.34 us               0.94 us               2.0093 uA          2.0093 uA
slow      1.97 us               1.32 us               1.4113 uA          1.4114 uA
fast      1.04 us               0.76 us               2.8274 uA          2.8272 uA
========  ====================  ====================  =================  =================

The deck runs 300 us past the edge. In the extracted runs the current 50 us after the edge equals the mean of the last 20 us to six digits, and a separate numpy pass over the same data found the same last exit from the band (1.327 us at typical). After the edge the current peaks at 6.0 uA at typical (5.6 uA on the schematic).

The row was shown once to fail. In a copy of the schematic without the start-up kick xsk, ``signoff sim signoff/gopal_bias.toml bias_startup --corner typical,slow,fast --schematic`` left the reference off at typical and slow (2.3 and 1.4 pA into the load), so no settle_us was printed and the row was not measured. At fast, leakage started it after 174 us, against the 50 us bar.

Error budget
------------

The first budget estimate of the amplifier's gain ignored the cascode and read about 40 dB, which put the load-regulation term over its allocation. The budget now follows xinn's drain through xcas. The budget's tables also show that the mirror's gm R is near 0.5 at light load, not the 0.9 that a square law gives, and that the pass device's gm at the fast corner and 50 uA is about 1.1 mS, which puts its estimate of x/p2 at 1.32. The loop bench measures 53 degrees of margin there.

With the pair at a lower gm/ID, the budget's mirror term at the fast corner rose to 2.44 mV against its 2.3 mV allocation, and ``make budget`` failed. The mirror's source resistors were widened from w=1.41 l=31 to w=2.85 l=64, the same 7.3 kOhm in four times the area, which brings the term to 2.02 mV.

Output held up while disabled
-----------------------------

With en low and no load, the first cut's output sat at 677.8 mV at the fast corner and the supply drew 25.1 uA (``signoff sim signoff/gopal.toml off_state --corner fast`` on a copy holding the first cut's gopal_bias and gopal_pass). The gate was held at vin, but the 1.5 mm pass device at l=0.15 leaked into the divider. An nfet pull-down on vout, driven from the inverted enable, brought vout to 19.7 mV, but the pass device then stood 1.96 V across and the supply current rose to 99.4 uA. A one-device deck at ff, 100 C and 1.98 V gave the off-state leakage of the pass device as 103 uA at l=0.15, 0.48 uA at l=0.18 and 5 nA at l=0.25, with the same on-current at l=0.18 for a drain-source voltage of 200 mV. The pass device and its replica are now l=0.18 at the same width. The off_state bench gives 0.08 mV and 0.53 uA at fast, and dropout at slow and -40 C rose from 193 to 208 mV (dropout bench). The lower leakage also restored the loop's gain at light load, where the nearly-off pass device had starved the output mirror of headroom: at fast and no load the DC loop gain rose from 33 to 66 dB, and the margin fell from 44.2 to 37.0 degrees (loop bench at iload=0).

Enable from a lower supply
--------------------------

With en held at 1.62 V while vin was 1.98 V, the gate-hold pfet had 0.36 V of drive, leaked into the gate, and vout fell 10.8 mV at fast and 2 mA (``signoff sim signoff/gopal.toml regulation --corner fast --samples 0 --at iload=2m --at en_level=1.62`` on the first cut, row enable_level missed). Both gopal_bias and gopal_pass now restore en to full swing on vin with two inverters before it reaches a device whose source is on vin. The first inverter's pfet is w=0.5 l=20, so its crowbar current stays small with en at 1.62 V. The same run gives 0.0 mV.

Marginal loop at no load
------------------------

The no-load ripple row read 0 mV even for a loop with 8 degrees of margin, since nothing excited the loop after start-up. The loop bench now also runs at no load, judged by the project row no_load_margin (30 degrees). With the Miller capacitor cut to w = l = 30 um on a copy, the loop bench at iload=0 gave 8.4 degrees at typical and 19.5 at fast (12.1 and 12.4 at 50 uA), and no_load_margin was missed at both.

Divider layout
--------------

The first ``signoff run signoff/gopal_div.toml`` failed Magic's DRC with 275 errors of licon.1 (P-tap contact width under 0.17 um), all in the substrate tap ring. The cut arrays were placed with a floating-point floor, which put some cuts one 5 nm grid step outside their tap strip (16.645 to 16.815 um in a strip from 16.65 to 16.82 um). Magic reads only the part of a cut over tap as a tap contact, so those contacts were 0.165 um wide. ``cuts()`` in layout/gopal_core.py now works in whole grid steps, and the same run found no violation in Magic or KLayout.

In that run the row divider_error passed, but signoff noted that the resistors were typical in every run. A row with samples draws them at the typical corner only, so the locked row never saw the slow and fast corners with their high and low resistor models. signoff/gopal_div.toml now adds the row divider_error_extremes, with the same bar and 30 samples at slow and fast. In ``signoff run -j 2 signoff/gopal_div.toml`` on the extracted layout the error's sigma is 0.79 mV at all three corners, and its 3-sigma bounds are -2.53 and +2.20 mV.

Replica and adaptive tail
-------------------------

In the first cut the replica's drain sat on the diode-connected isense node, 1.18 V below vin, while the pass device's drain sat at vout, 0.6 V below vin. The replica ran at about 1/100 of the pass device instead of 1/250, the copy device was in triode, and the limiter's triode resistance set the full-load tail. A pfet cascode now holds the replica's drain near vout. Its gate is one vsg of a small pfet below vout, biased by 2 uA from a resistor. The limiter is now a device in series with the sense diode, biased from a small stack (xla over xlb) so that the two conduct up to about 28 times the stack's current. In normal operation it drops little, and in dropout and start-up it stops the replica near 12 uA, since isense then rises and starves the replica through its cascode. ``make budget``, which runs the regulation bench at 50 uA and 2 mA at each corner, gives a replica ratio of 212 to 269 and an adaptive share of 10.1 to 11.4 uA at 2 mA (schematic). On a copy with the replica's drain back on isense, bypassing the cascode, ``signoff sim signoff/gopal.toml regulation --corner typical --samples 0 --at iload=50u,2m`` (extracted core) printed a replica ratio of 143 at 50 uA and 179 at 2 mA, against 225 and 258 with the cascode.

With the copy at twice the replica current, the gain margin at slow and 2 mA was 6.3 dB (loop bench, ``signoff sim signoff/gopal.toml loop --corner slow --samples 0``), which left no room for the extracted amplifier. The copy was cut to 1.5 times the replica, which gives 7.7 dB there. The project row gain_margin now holds 6 dB at every corner and at every load from 0 to 2 mA. On a copy with the copy device at four times the replica (xsc w=160 nf=16), the same run gives 4.2 dB, and gain_margin is missed while phase_margin still reads 105 degrees.

Supply rejection
----------------

After the replica repair the loop alone still left little margin at 10 kHz, and the 100 kHz stretch row had missed at 21.2 dB (fast_rc_high, first cut). A supply feed-forward was added to gopal_ea. A 7 pF MIM capacitor from vin drives the source of a common-gate lvt nfet, whose drain is the gate node, so the gate follows vin above the loop's own rejection without a wideband path through the amplifier. The device idles at 0.5 uA from a sink on ibias, and a copy of the cascode bias returns the same current to the pair's drain side. In ``signoff run signoff/gopal.toml`` on the schematic, psrr_10k is 53.9 dB at worst (slow) and 55.9 dB at fast_rc_high and 100 C, and psrr_100k is 28.3 dB at worst (fast_rc_high). The project rows psrr_10k_margin and psrr_10k_hot hold 43 dB at every corner. The stretch row noise rose from 68 to 77 uVrms at fast and 50 uA. On a copy without the feed-forward capacitor, ``signoff sim signoff/gopal.toml psrr --corner fast_rc_high --samples 0`` gives 40.7 dB at 10 kHz and 20.8 dB at 100 kHz, and psrr_10k_margin and psrr_10k_hot are missed (42.6 dB at slow).

Four designs were run at 100 kHz and fast_rc_high: the first cut (21.2 dB), the cascoded replica with the copy at 1.5 times and no feed-forward (20.8 dB), the cascoded replica with the copy at twice the replica and the feed-forward (29.1 dB, gain margin 6.3 dB at slow), and the copy at 1.5 times with the feed-forward (28.3 dB, 7.7 dB). The replica repair alone did not move the rejection.

Feed-forward recovery after a supply ramp
-----------------------------------------

With the feed-forward in place, start-up at the fast corner settled in 17.3 us instead of 2.2 us (startup bench, ``signoff sim signoff/gopal.toml startup --corner fast --samples 0``). The output hung at 1.186 V for 15 us. A supply ramp or an enable after a ramp leaves the capacitor's lower plate high, which cuts the common-gate device off, and its 0.5 uA sink alone needs about 15 us to pull the plate back. Meanwhile the returned current unbalances the pair. A diode-connected nfet (w=1 l=1) from that node to vss now stops it near 0.5 V and carries almost nothing at the idle level. The same run gives 3.5 us, and 7.4 us at slow.

Amplifier layout
----------------

gopal_ea is drawn by ``gopal_ea()`` in layout/gopal_core.py in four rows, each in its own tap ring, with met2 channels between them. The bottom row holds the fixed tail, the ibias diode, the pbias sink xnb with its twin xffs, and the clamp xfc, with the adaptive section beside them (``adaptive_tail()``). The second row holds the pair, the output cascode, xcd and the feed-forward device xff. The third holds the five pbias sources xpb0 to xpb4 and the mirror, each in its own well tied to its own source. The top row holds the source resistors, and the 7 pF feed-forward capacitor stands beside them (``feed_forward_capacitor()``).

The matching order is written in the script beside each row:

- The pair is common-centroid with a dummy at each end (dummy xinp xinn xinn xinp dummy). The mirror is xmd xmo xmd, with xmd in two halves of 8 fingers around the 16 of xmo, every finger 15 um wide.
- The sense diode xsd and the copy xsc share one strip of ten fingers on the same gate, with drain columns in the order xsc xsd xsc xsd xsc, so both centroids sit at the strip's middle.
- xffs stands beside xnb, since xpb4 returns the current of one and xpb0 carries the other.
- The mirror's source resistors are interdigitated in two pieces each (dummy xrd xro xro xrd dummy). The five bias resistors are in four pieces of 31.25 um each, xrb0 to xrb4 forward, backward, forward and backward, with a dummy at each end. Every joint adds one contact head, 0.9% of a bias resistor, alike on all five.

The capacitor is four capm units of 29.5 um in two rows of two, 0.84 um apart, on one met3 plate of 60.12 um that carries vin. Each unit has a met4 sheet of its own size over it, joined to it by a 15 by 15 array of via3 on a 2 um pitch, and 4 um met4 straps across the gaps join the four sheets. The lower left sheet carries ffs down to a met3 island, 1.5 um clear of the plate, and a via2 row onto the ffs track of the third channel. ffs then reaches the first channel by a met1 column beyond the channel joins. Magic extracts four sky130_fd_pr__cap_mim_m3_1 devices of w=29.5 l=29.5, ffs on capm and vin on met3, in the schematic's order. lbias runs from the third row to the adaptive section on a third column at the left, beside pbias and vss.

The current draw follows the schematic in which the mirror moved to l=1 (16 fingers of 15 um on each side, where it had 8 fingers at l=2), xcd to w=3, the 7 pF capacitor to four units, and the resistors to the pieces already drawn. Before the redraw, ``signoff extract signoff/gopal_ea.toml gopal_ea`` failed LVS on the sizes of xmd, xmo and xcd alone. It did not flag the single 59 um plate against the four units, because netgen merges parallel capacitors into one of the same total area, so the unit array shows only in the extracted device list.

The first draw of the array, with 2 um straps, failed Magic's DRC with 8 errors of met4.5a, two beside each strap, while KLayout's deck passed. Magic's rule looks at the met4 within 0.4 um of met4 wider than 3 um, and a 2 um strap across a 0.84 um gap holds two such pieces only 0.04 um apart, which the rule reads as a spacing violation. The straps are now 4 um wide, so they count as wide metal themselves, and both checkers pass.

The layout's bounding box is 114.6 by 136.0 um, 15,588 um2 (``signoff run signoff/gopal_ea.toml -j 3``), against 15,379 um2 before. The capacitor and its plate take 3,614 um2 of it, in the space beside the bias resistors. Extraction gives 1,080 fF of coupling capacitance in all (991 fF before). Of that, 306 fF lies between ffs and vin (see below), and 62 fF between vin and vss.

That run ended SIGNOFF PASS, with no DRC error in Magic or KLayout and LVS matching 50 devices and 7 ports. Offset figures from it, on the extracted layout, 30 samples at each corner:

========  ===========  ===========
Corner    Mean (mV)    Sigma (mV)
========  ===========  ===========
typical   0.18         0.73
slow      0.14         0.70
fast      0.38         0.77
========  ===========  ===========

The previous draw, with the mirror at l=2, read 0.64 to 0.67 mV, and the version before it 0.80 mV at typical. A 30-sample sigma has a spread of about 13%, and the extracted netlist gives each finger and resistor piece its own draw, so a change in the device list hands the same seeds to other devices. The figures are therefore not a measure of the layout.

The schematic lists the resistors in the pieces that are drawn. Magic extracts each piece as the kit's fixed-width device with l equal to the drawn poly resistor length, and the kit maps that device onto sky130_fd_pr__res_high_po at the same w and l. Schematic and extraction therefore agree exactly, where design review S8 found the extraction 1.9% (xrd, xro) and 2.7% (xrb0 to xrb4) high against the single bars of the old schematic. The values below are from ngspice at typical and 27 C with the sign-off header and mismatch off, 0.1 V across each piece:

============  ========================  ====================================  =========================
Resistor      Schematic                 Extracted                             Resistance, both (kOhm)
============  ========================  ====================================  =========================
xrd, xro      2 pieces, w=2.85 l=32     2 of res_high_po_2p85, l=32           7.576
xrb0 to xrb4  4 pieces, w=0.69 l=31.25  4 of res_high_po_0p69, l=31.25        60.97
============  ========================  ====================================  =========================

Magic's sky130A.tech places capm outside the metal3 and metal4 planes, so it counts every met4 sheet over the met3 plate as a plate capacitance of 84 aF/um2, although the capm between them is at the met4 potential and shields the plate. The extracted netlist therefore carries 306 fF from ffs to vin beside the four units, 4% more feed-forward than the schematic. That is 76 fF a unit, close to the 79 fF that design review S8 found on a kit-drawn 30 um unit, and the single 59 um plate gave 296 fF. The count follows the capm area, which the split keeps, and the four sheets have twice the edge of one. With the single plate, drawing met4 as 0.5 um straps over the via3 columns did not help, since the straps' edges added 70 aF/um of fringe to met3 and the count only fell to 264 fF, so full sheets are kept. The feed-forward's rejection at 10 kHz is sensitive to this at the fast corner. On a copy of the schematic with the capacitor enlarged by 0.3 pF (w = l = 60.23 um), psrr_10k at fast rose from 60.5 to 62.5 dB, and at fast_rc_high from 55.7 to 56.6 dB. The slow corner, which is the worst, moved by 0.1 dB.

On the previous draw (mirror at l=2, one 59 um plate), with gopal_ea's layout key in signoff/gopal.toml, the whole regulator was simulated at the corners below with the extracted amplifier and divider (``signoff sim signoff/gopal.toml loop --corner CORNER --samples 0 -j 3``, and the same for psrr), and with every block's schematic (the same commands with ``--schematic``):

============  ========================  =======================  =====================  ===================
Corner        Gain margin at 2 mA (dB)  Margin at no load (deg)  Margin at 50 uA (deg)  psrr at 10 kHz (dB)
============  ========================  =======================  =====================  ===================
slow          8.06 (7.74)               43.5 (44.4)              62.0 (63.2)            53.96 (53.80)
fast          12.60 (12.42)             37.5 (38.4)              51.1 (52.3)            64.69 (60.50)
fast_rc_high  9.99 (9.87)               38.9 (39.8)              56.3 (57.4)            57.23 (55.65)
============  ========================  =======================  =====================  ===================

The schematic's figures are in parentheses. The gain margin is least at 2 mA at every corner. The psrr bench at slow and 100 C gives 57.53 dB (56.19 dB on the schematic). At 100 kHz the rejection is 28.68, 34.96 and 28.43 dB at slow, fast and fast_rc_high. These runs have not been repeated on the current draw.

Behavioural model
-----------------

model/gopal_ldo.va is a continuous-time Verilog-A model of gopal_ldo with the same ports. ``make model`` compiles it with OpenVAF into build/model/gopal_ldo.osdi. The command bench ``model`` (model/model.py) fits its parameters to block runs of the leaves at the corner, through the sign-off header and netlist. It then runs the load step of bench/load_step.sp, the psrr bench at 2 mA and a start-up with en held at 0.8 V and 2 mA on the model and on the transistors in the same run, and the loop bench (at 50 uA and 2 mA) on the model. Every figure of the bench comes from that run, and nothing is cached between runs. The two load-step traces are written to load_step_compare.dat in the run folder, from which ``make plots`` draws doc/gopal_model_load_step.png.

The model holds these equations:

- The pass device's current is an alpha-power law of the forward and reverse channel charge, ispec (F^alpha - R^alpha)(1 + lambda abs(vsd)). F and R are softplus((vsg - vth + dibl vsd)/(slope UT)), with ndrain vsd taken off in R, so one smooth law covers subthreshold, saturation and the triode region of dropout. The replica cascode's bias current, drawn from vout, is a soft ramp above vcb.
- The pass device's gate capacitance to vin steps as a tanh from cgs_light at the light-load drive vsg_light to cgs at the full-load drive vsg_full, and is written as a charge. The gate-drain capacitance cgd is the gate's current for a drive on vout. The drain's current for a drive on the gate, cdg, is several times larger in saturation, so cdg - cgd is a transcapacitance from the gate into vout. cdg, cgd and the drain capacitance cout are taken at full load.
- The gate hold, off, leaks ileak (exp(vsg/vleak) - 1) from vin into the gate.
- The tail current is the fixed tail plus ratio times the replica current ipass/nrep, limited softly at ilim with sharpness plim.
- The pair's gm over its tail current is kin0/sqrt(1 + itail/ikin), which follows its move from weak towards strong inversion as the adaptive share grows. Its output current saturates at the tail current as u/(1 + abs(u)^psat)^(1/psat), with u = kin (vfb - vref + vos).
- Half of the pair's current reaches the gate through the mirror and half through the cascode, each behind its own single pole. The time constants are tmirror and tcascode at the full-load tail tail_full, and grow as (tail_full/itail)^pmirror and (tail_full/itail)^pcascode below it. The pair's input capacitances couple fb into the gate through the transcapacitance cthrough, which is negative and acts as a right-half-plane zero.
- A fixed current ioff enters the gate. It stands for the imbalance of the bias currents returned to the pair's drains, so the input offset is vos + ioff/gm and moves with the adaptive tail.
- The random part of the offset is vos_draw vos_sigma, added to vos. vos_sigma is the amplifier's offset sigma at the corner, and vos_draw is a standard-normal draw, 0 in a nominal run.
- The gate sees the amplifier's output conductance go towards asup vin + vgo, its output capacitance co (with the wire load cwgate of gopal_ldo), and the supply path. The supply path is the feed-forward, a series cff and gff from vin into the gate, and the transcapacitance csup from vin into the gate.
- Cc and the nulling resistor rz are in series between gate and vout. The divider is rdiv from sense to ground with its tap fb at beta, and cfb loads the tap (the pair's input and the wire cwfb).
- The enable is a smooth step of 20 mV width at ven. With en low the tail is off, the gate is held towards vin through ghold, and vout is pulled down through goff.
- The gate is soft-clamped with the conductance gclamp below vfloor and above vin - vtop, where the amplifier's cascode and mirror run out of headroom, so start-up and dropout stay bounded.

The fit uses these block runs:

==============  ====================================================================  =========================================================
Run             Circuit                                                               Parameters
==============  ====================================================================  =========================================================
div             gopal_div with 1.2 V on sense                                         beta, rdiv
div_ac          gopal_div with gopal_ea's inp and cwfb on its tap, AC on sense        cfb
comp            gopal_comp, AC impedance from 1 kHz to 10 MHz                         rz, cc
pass_dc         gopal_pass, gate swept 0.3 to 1.6 V below vin against vout 0.6 V      operating points at 50 uA and 2 mA, pass law, nrep
                to vin
pass_ac         gopal_pass at the full-load gate voltage, AC on gate and on vout      cgs, cgd, cdg, cout
pass_ac_light   the same at the light-load gate voltage                               cgs_light
pass_leak       gopal_pass, gate swept 20 mV about its full-load voltage              ileak, vleak
pass_off        gopal_pass with en low, gate swept 100 mV below vin and vout          ghold and goff, each a line through its first 50 mV
                swept 0 to 100 mV
bias            gopal_bias into gopal_ea, from a supply ramp                          ibias, iq
amp_dc          gopal_ea with its gate held at the full-load voltage, input swept     offset, tail, gm and saturation at 16 isense currents,
                +/-350 mV at isense from 0 to 30 uA, then the gate swept from 0 to    from which ifix, ratio, ilim, plim, kin0, ikin, psat,
                vin with the input 350 mV low and 350 mV high                         vos and ioff; vfloor and gclamp from the sink current's
                                                                                      fall near ground, vtop from the source current's fall
                                                                                      near vin
amp_ac          gopal_ea as in amp_dc but fed by gopal_bias, AC on the input, on vin  tmirror, tcascode, cthrough, go, asup, co, cff, gff,
                and on the gate, then AC on the input at the light-load gate and      csup; tail_full, pmirror, pcascode
                isense
ea_offset_N     bench/ea_offset.sp at 2 mA with the kit's mismatch on, seeds 1 to 30  vos_sigma, the sample sigma of the 30 offsets
model_enable    bench/enable_threshold.sp on the transistors (transistor_enable),     ven
                then twice on the model
==============  ====================================================================  =========================================================

The operating points come from pass_dc's row at vout = 1.2 V, which gives the gate voltage and the replica current at 50 uA and 2 mA, each with the divider's current added. The pass law is fitted from 50 mV below the light-load drive (or from 0.45 V, whichever is lower) to 1.35 V of vsg, and the points of the regulation window weigh ten times more: vsd from 0.32 to 0.88 V (the supply range with vout within 100 mV) and currents from half the light load to twice the full load. The amplifier's offset and gm come from the zero crossing of its transfer curve, and only the tail and the sharpness of the saturation are fitted. vos and ioff are solved so that the offset is exact at the replica currents of both loads. The poles and cthrough are fitted up to 30 MHz, beyond the loop's gain-margin crossing, at both loads. pmirror and pcascode are the exponents through the two fits against the tail law's currents, kept within 0 and 2. co is the median of the gate's capacitance from 1 to 100 kHz. ileak and vleak meet the gate current and its slope at the full-load drive, with vleak kept within 0.2 and 10 V. The fit's limits are iteration counts.

Fitted parameters at typical (``signoff sim signoff/gopal.toml model --corner typical --samples 0``, extracted gopal_ea and gopal_div, in the run's parameters.txt, which the bench also prints as figures under the same names in SI units):

===========  ===========  ===========  ===========  ===========  ===========
Parameter    Value        Parameter    Value        Parameter    Value
===========  ===========  ===========  ===========  ===========  ===========
beta         0.6667       cgs_light    1.354 pF     pmirror      0.4585
rdiv         30.50 kOhm   vsg_light    0.661 V      pcascode     1.019
rz           6.71 kOhm    vsg_full     0.865 V      cfb          0.629 pF
cc           7.06 pF      ileak        4.2 pA       go           178.2 nS
ispec        6.72 mA      vleak        0.378 V      asup         1.149
vth          0.966 V      ifix         7.28 uA      vgo          -1.133 V
slope        2.443        ratio        1.486        co           0.498 pF
alpha        1.002        ilim         21.5 uA      cff          7.39 pF
lambda       0.488 /V     plim         8.864        gff          11.6 uS
dibl         0.02731      kin0         17.8 /V      csup         0.554 pF
ndrain       1.531        ikin         1.80 uA      iq           11.5 uA
gcb          2.52 uS      psat         3.568        vfloor       0.151 V
vcb          1.025 V      vos          -0.336 mV    gclamp       122 uS
nrep         257.7        ioff         33.8 nA      vtop         0.157 V
cgs          1.716 pF     tmirror      20.6 ns      ghold        1.16 mS
cgd          0.085 pF     tcascode     9.2 ns       goff         5.06 mS
cdg          0.417 pF     cthrough     -0.114 pF    vos_sigma    0.694 mV
cout         0.551 pF     tail_full    19.1 uA      ven          0.493 V
===========  ===========  ===========  ===========  ===========  ===========

The model against the transistors at typical. The model's figures are from the model bench above. The transistors' loop figures are from ``signoff sim signoff/gopal.toml loop --corner typical --samples 0 --at iload=50u,2m -j 2``, with extracted gopal_ea and gopal_div. The undershoot and overshoot, the rejection, the enable thresholds and the output with en at 0.8 V are the model bench's own transistor runs.

==================================  ===========  ===========
Figure                              Model        Transistors
==================================  ===========  ===========
Undershoot, 0.05 to 2 mA in 1 us    80.5 mV      81.7 mV
Overshoot, 2 to 0.05 mA in 1 us     77.2 mV      74.5 mV
DC loop gain, 2 mA                  76.7 dB      78.3 dB
Unity-gain frequency, 2 mA          1.50 MHz     1.51 MHz
Phase margin, 2 mA                  98.3 deg     96.5 deg
Gain margin, 2 mA                   10.2 dB      10.2 dB
DC loop gain, 50 uA                 69.0 dB      72.5 dB
Unity-gain frequency, 50 uA         0.69 MHz     0.69 MHz
Phase margin, 50 uA                 57.1 deg     56.0 deg
Gain margin, 50 uA                  25.5 dB      26.0 dB
Supply rejection, 1 kHz, 2 mA       71.8 dB      71.7 dB
Supply rejection, 10 kHz, 2 mA      65.2 dB      65.2 dB
Supply rejection, 100 kHz, 2 mA     32.1 dB      31.8 dB
Enable on, en rising                0.566 V      0.562 V
Enable off, en falling              0.536 V      0.540 V
Output error, en at 0.8 V, 2 mA     -0.01 mV     -0.01 mV
==================================  ===========  ===========

The undershoot error is 1.5% at typical (at most 15%). The overshoot on the step back reads 3.5% high, and the DC loop gain 1.6 dB (2 mA) and 3.4 dB (50 uA) low. At fast, against ``signoff sim signoff/gopal.toml loop --corner fast --samples 0 --at iload=50u,2m -j 2``, the model's loop gain is within 0.3 dB of the transistors' from 10 kHz to 10 MHz at both loads, and its phase within 3 degrees up to 3 MHz. At 10 MHz and 2 mA it lags 7 degrees less. The model runs the load step 15 to 24 times faster than the transistors (wall clock of each ngspice run), and the fit takes about 75 s a corner. doc/gopal_model_load_step.png shows both traces. ``make plots`` draws it from ``signoff sim signoff/gopal.toml model --corner typical -j 2 --out build/plots/model``, and the plot in this revision predates the refit below.

The project row model_psrr_10k holds the model's rejection at 10 kHz and 2 mA at 45 dB or more at typical. The planted fault tests/faults/miller_capacitor_size.patch sizes the Miller capacitor 95 um square instead of 59 um, so the feed-forward no longer balances Cc. In ``signoff run signoff/gopal.toml -j 3`` (SIGNOFF PASS, both faults caught) the unfaulted model gave 61.8 dB and an undershoot error of 6.6% at typical. With the fault the model's rejection fell to 38.8 dB with its crossover at 0.59 MHz, so model_psrr_10k failed, and its undershoot was 79.3 mV against 82.0 mV on the transistors.

The enable threshold, the gate's range, the hold and pull-down conductances and the offset spread are fitted as well (design review S6), and the model is held against the transistors at every corner (S7). Both are described under "Model at every corner" below.

Failures met while building the model:

- A square-law EKV fit of the pass device with mobility reduction left errors of up to 50% (13% rms) over the sweep and stopped at a threshold of 0.91 V with a slope factor of 2.2. The kit's pfet at l=0.18 has a subthreshold slope near 65 mV per e-fold, and the l=0.18 device's current grows less than quadratically above threshold. The alpha-power law with a drain-induced threshold shift, fitted on arcsinh of the current between vsg of 0.45 and 1.35 V, is within 5% rms. Errors of up to 14% remain at vsd of 0.1 to 0.2 V, and up to 29% at vsd of 0.02 V and high vsg, deep in dropout.
- The replica cascode's bias current of about 2 uA, drawn from vout, first entered the fit as a constant and distorted the law at low current. It is now a soft ramp in vout, fitted with the law.
- A tanh fit of the pair over +/-150 mV did not reach the tail's saturation. It extrapolated a tail of 36 uA at full load, and its offset traded against a constant current, so offsets of up to 13 mV were read where the transfer curve crosses zero within 0.1 mV. The sweep is now +/-350 mV, and the offset and gm are read from the zero crossing.
- The model's loop gain read about 150 dB at 1 mHz against 84 dB on the transistors, with its phase near -180 degrees at DC, so its DC line and load regulation could not be used. The equations were right: evaluated in numpy at the same operating point they give 83.6 dB. The compiled model was not. With vout and sense held, the gate's gain from sense was 106 dB where the equations give 57 dB (gm/go), it hardly changed when go was scaled by 10, and ngspice found that operating point only by its transient fallback after gmin and source stepping failed. The output conductance was written as one contribution from vin into the gate, go (asup vin + vgo - vgate). The same line was right in a small test module, and deleting the negligible top clamp of the gate also restored the gain, so the fault lies in how OpenVAF compiled this module and was not isolated further. Written as a current from the gate to ground, go (vgate - asup vin - vgo), the gate's gain is 819 (58 dB) and the loop gain 83 dB, so it stays in that form. The same run showed a second operating point at vout = 3.5 V, because (1 + lambda vsd) turned negative below vsd = -1.7 V. The law now uses abs(vsd), which leaves the fit unchanged since the sweep has vsd above 0.
- The supply rejection read 53.2 dB at 10 kHz against 62.8 dB, and 55.2 dB against 67.1 dB at 1 kHz. The low-frequency part was the loop gain above: with the gate conductance restored the model gave 67.0 dB at 1 kHz and 58.9 dB at 10 kHz. The rest came from the supply admittance's direct term csup, 0.49 pF, which the fit had added to cgs. It is measured with the gate held, so it is a transcapacitance from vin into the gate. As a capacitor between vin and gate it carries no current once the feed-forward makes the gate follow vin, so the model lost 0.49 pF of the 7.76 pF that balances Cc plus the gate's other capacitance to vout, and the balance, not the feed-forward, set the rejection at 10 kHz. With csup as a transcapacitance the model gives 61.9 dB.
- With the DC gain restored, the model's gain margin at 2 mA was 18.2 dB against 10.2 dB, and its undershoot error grew from 4.5% to 10.5%. Two lags were missing. The divider's tap is loaded by the pair's input, about 0.6 pF against 6.8 kOhm, a pole near 38 MHz. The pair's own response had been fitted with two equal poles of 8.3 ns, which missed 14 degrees at 9 MHz, because a negative feedthrough from its input into the gate adds lag at almost flat gain. The tap is now an internal node with cfb, and the pair's poles are fitted with cthrough. The gain margin is 12.6 dB and the undershoot error 6.6%.
- The model's load regulation on 1 ms ramps was -0.10 mV/mA rising and -0.18 mV/mA falling. The ramps lie above the loop's dominant pole near 100 Hz, so the output impedance's inductive part added its own error. The ramps are now 10 ms. The model then gave -0.153 mV/mA against -0.084 mV/mA on the transistors, because its offset was the one at full load for every load. The pair's offset falls from +0.07 to -0.02 mV as the adaptive tail grows, so vos plus ioff/gm now replaces the constant vos, and the model gives -0.094 mV/mA.

The row model_undershoot was shown to fail on a wrong model once. On a copy of bench/model.py whose model card halves the fitted pair transconductance kin0, ``signoff sim signoff/gopal.toml model --corner typical --samples 0`` gave an undershoot of 95.2 mV on the model against 80.6 mV on the transistors, an error of 18.0%, and the row was missed. Halving the fitted Cc instead gave only 8.9%, so the undershoot is set by the amplifier's transconductance more than by the Miller capacitor.

Model at every corner
---------------------

The design review (S6) found that the model's enable threshold was typed as half the supply, 0.9 V at typical and 0.99 V at fast, while the transistors turn on near 0.56 V. With en held at 0.8 V and 2 mA the transistors regulated and the model's output stayed at 0 V. The gate's floor and clamp conductance and the hold and pull-down conductances were typed defaults too, and the model's offset carried no spread. The model bench now fits all of them at the corner, and runs a start-up with en held at 0.8 V and 2 mA (enable_low_deck in model/model.py) on the model and on the transistors.

The enable threshold comes from bench/enable_threshold.sp, run on the transistors at the corner. ven is first set to the mean of their rising and falling thresholds. The model turns on about 70 mV above ven, where the gate hold has let go, so the same deck is run on the model and ven is moved once by the model's own error. The model has no hysteresis. Its two thresholds lie about 30 mV apart only because the deck takes the rising one at vout = 1.188 V and the falling one at 0.6 V, so each is off by half the difference between that gap and the transistors' hysteresis, at most 12.2 mV (slow).

The gate's range comes from two more sweeps of gopal_ea in amp_dc, with the gate swept from 0 V to vin and the input held 350 mV below and above vref. At typical the sink current falls from 18 uA to half near 0.07 V and to zero near 0.015 V, and the source current falls from 19 uA to zero over the last 0.2 V below vin. The model's clamps are fitted to the current that the amplifier loses there. The top clamp had sat at vin, so the new parameter vtop moves it below vin, and it shares gclamp with the floor. Both fits stay within 7% of the full current at typical. ghold and goff are the slopes of gopal_pass's hold and pull-down currents over their first 50 mV with en low. The transistors saturate (0.57 mA for the hold at 0.8 V, 1.9 mA for the pull-down at 1.2 V) and the model's conductances do not, so the model discharges vout faster than the transistors after en falls.

The offset spread comes from a mismatch run of the amplifier inside the bench. In a nominal run $SIGNOFF_HEADER holds ``.param MC_MM_SWITCH=0`` and ``.option seed=1``. In sample N of a row with samples, the run deck under build/signoff/ (for example build/signoff/gopal_ea.sim.ea_offset/spec/ea_offset/typical_sample_2/run.sp) holds ``MC_MM_SWITCH=1`` and ``seed=N`` with the rest unchanged. The bench therefore writes 30 copies of its header with the switch on and seeds 1 to 30, and runs bench/ea_offset.sp at 2 mA with each. With the load changed to 50 uA, seeds 1 and 2 gave 0.6266 and 0.1342 mV at typical, the same as samples 1 and 2 of ``signoff sim signoff/gopal_ea.toml ea_offset --corner typical --samples 2``. vos_sigma is the sample sigma of the 30 offsets, 0.63 to 0.69 mV over the five corners. The locked row offset_sigma reads 0.77 mV at typical on the regulation bench, where every block has its mismatch.

When the bench runs as a mismatch sample (the header's switch at 1), it fits the blocks from a copy of the header with the switch off, so that every parameter but the offset is nominal, and sets vos_draw to a standard-normal draw seeded with SIGNOFF_SEED. The whole-regulator runs of the model and of the transistors take the sample's own header. SIGNOFF_SEED is empty in a nominal run, and vos_draw is 0 there. In ``signoff sim build/skew.toml model --corner typical --samples 2 -j 2`` vos_draw was 0.346 and 0.189, and the output error with en at 0.8 V was -0.32 and -0.17 mV on the model against -0.35 and -0.58 mV on the transistors. The bench takes about 85 s a corner.

The model against the transistors at every corner before the mirror change (the current figures are under "Model after the mirror change" below), from ``signoff sim build/skew.toml model --corner CORNER --samples 0`` with extracted gopal_ea and gopal_div. build/skew.toml includes signoff/gopal.toml and adds sf_cold_low (sf, 1.62 V, -40 C, res and cap low). ``signoff sim signoff/gopal.toml model --corner typical,slow,fast,fast_rc_high --samples 0 -j 2`` gave the same figures at the four corners that it holds. The output at en 0.8 V is given against 1.2 V at 2 mA.

=================================  ==============  ==============  ==============  ==============  ==============
Figure                             typical         slow            fast            fast_rc_high    sf_cold_low
=================================  ==============  ==============  ==============  ==============  ==============
Undershoot, model (mV)             75.0            64.5            80.7            93.3            56.2
Undershoot, transistors (mV)       80.6            66.5            91.1            104.7           57.1
Undershoot error (%)               6.9             3.1             11.4            10.8            1.6
psrr at 10 kHz, model (dB)         61.8            54.0            62.3            56.6            38.1
psrr at 10 kHz, transistors (dB)   62.8            54.0            64.7            57.2            38.5
psrr error (dB)                    -1.00           +0.04           -2.37           -0.68           -0.46
Enable on, model (V)               0.566           0.587           0.526           0.467           0.498
Enable on, transistors (V)         0.562           0.599           0.523           0.465           0.502
Enable off, model (V)              0.536           0.559           0.494           0.436           0.471
Enable off, transistors (V)        0.540           0.547           0.496           0.438           0.467
Output at en 0.8 V, model (mV)     0.02            0.09            0.00            0.20            0.52
Same, transistors (mV)             0.02            0.10            -0.27           -0.12           0.52
ven (V)                            0.493           0.512           0.455           0.397           0.426
vfloor (V)                         0.152           0.103           0.220           0.197           0.100
vtop (V)                           0.166           0.118           0.209           0.187           0.098
gclamp (uS)                        122             149             102             103             175
ghold (mS)                         1.16            0.91            1.37            1.13            0.90
goff (mS)                          5.06            5.00            4.88            4.17            5.76
vos_sigma (mV)                     0.659           0.631           0.693           0.670           0.672
=================================  ==============  ==============  ==============  ==============  ==============

Three project rows hold these figures: model_undershoot_corners holds the undershoot error within 15% at slow and fast beside the locked row at typical, model_psrr_10k_error holds the model's rejection at 10 kHz within 3 dB of the transistors' at every corner, and model_enable_low holds the model's output within 18 mV of 1.2 V with en at 0.8 V and 2 mA at every corner. At sf_cold_low the model follows the transistors' flat rejection near 38 dB (design review S1), with asup at 10.5 against 1.4 at typical.

Each row was shown to fail once:

- model_enable_low, on the bench with the new figure and ven still typed as half the supply: ``signoff sim build/skew.toml model --corner typical,fast --samples 0 -j 2`` gave -1200.0 mV at typical and -1199.96 mV at fast, and the row was missed.
- model_undershoot_corners, with model/model.py changed for the run (and restored after it) to halve the fitted kin0 before the model runs: ``signoff sim build/skew.toml model --corner slow,fast --samples 0 -j 2`` gave 80.0 against 66.5 mV at slow (20.3%) and 103.5 against 91.1 mV at fast (13.6%), and the row was missed at slow. The same run missed model_psrr_10k_error (-6.0 dB at slow, -8.4 dB at fast).
- model_psrr_10k_error, with model/model.py changed in the same way to set csup to 0: ``signoff sim build/skew.toml model --corner typical --samples 0`` gave 59.0 against 62.8 dB, an error of -3.8 dB, and the row was missed, while model_psrr_10k (at least 45 dB) and model_undershoot (6.6%) were met.

Model after the mirror change
-----------------------------

With the mirror moved to l=1 w=240 and xcd to w=3, and with sf_cold_rc_low in CI, the sign-off run on main (``signoff run signoff/gopal.toml -j 4``) missed model_psrr_10k_error at fast. The model's rejection at 10 kHz and 2 mA read 0.1 to 3.2 dB below the transistors' at the five corners, and its undershoot 1.0 to 11.0% off theirs, the most at fast and fast_rc_high. ``signoff sim signoff/gopal.toml model --corner fast --samples 0 -j 2`` on this branch gave the same -3.23 dB and 11.0% (81.9 against 92.0 mV). The causes below were found at fast on decks run by hand in that run's folder, and each fix was then run at all five corners with ``signoff sim signoff/gopal.toml model --corner CORNER --samples 0 -j 2``.

Supply rejection
~~~~~~~~~~~~~~~~

At 10 kHz the gate must follow vin, 1.065 V per volt at fast since the pass device's gds is 6.5% of its gm, and the charge for it comes from the feed-forward and the amplifier. The rejection is set by what the pair has to make up, about 7% of the Miller capacitor's current, so every capacitance on the gate counts. A copy of gopal_ldo with a zero-volt source in each block's gate lead, run on the psrr stimulus, gave every block's current into the gate. The amplifier's current agreed within 0.3% with its block runs at the fit's operating point, while gopal_pass took 0.19 pF of gate current per volt of vin where the model's capacitances took 0.50 pF. Four faults of the fit were found:

- cgd was taken from the drain's current with the gate driven (0.39 pF at fast). In saturation that is cdg, while the gate's current with the drain driven is 0.075 pF. cgd now comes from the gate's current, cgs is the gate's total less cgd, and cdg - cgd is a transcapacitance from the gate into vout. On the model's psrr deck of the fast run, with the card edited by hand, this alone moved the rejection at 10 kHz from 63.3 to 66.5 dB, against 66.6 dB on the transistors.
- The gate hold (xhold), off, leaks 17 nA from vin into the gate at fast and 100 C, with a slope of 40 nS. That conductance is a sixth of what sets the rejection at DC, where the model read 2.0 dB low. It is now ileak and vleak, which meet the current and its slope at the full-load drive (12 nA and 0.74 V at fast, 4 pA at typical).
- amp_ac fed the amplifier an ideal ibias, while gopal_bias's output rises by 0.21 uA per volt of vin at fast and moves the gate current by 0.75 nA/V. amp_ac now runs gopal_ea fed by gopal_bias, and fails if the operating point's ibias differs by more than 1% from the bias run's start-up.
- co was the median from 0.3 to 3 MHz, 0.31 pF at fast, while the gate's capacitance is 0.35 pF below 30 kHz. It is now the median from 1 to 100 kHz. The 0.04 pF is under 1% of the Miller capacitor.

With the four fixes (run v1 in the table below) the error was within 0.25 dB at typical, fast and fast_rc_high, but +1.61 dB at slow and +1.35 dB at sf_cold_rc_low. There the amplifier had been run at the gate voltage where the fitted law carries 2 mA, 3.8 mV from the sweep's own at slow and 2.9 mV from the regulator's, so the replica current was 5% high. The amplifier's supply residual at DC, the difference between its supply conductance and its output conductance times the gate's swing, is 1 to 15% of either. At sf_cold_rc_low it read 3.18 x 10^-8 A/V at the law's operating point against 3.74 x 10^-8 A/V at the regulator's own. The operating points now come from pass_dc's row at 1.2 V out (run v2).

Undershoot
~~~~~~~~~~

After run v2 the undershoot error was 1.7, 1.9, 7.4, 6.8 and 4.3% at typical, slow, fast, fast_rc_high and sf_cold_rc_low. The transistors' load step was run by hand at fast and slow with the gate, the replica current and the adaptive tail's copy node saved, beside the model's with its internal gate node, and the traces were compared through the first 0.3 us of the edge. Three causes were found:

- At fast the light-load drive is 0.417 V, below the 0.45 V where the law's fit began. There the law's gm/ID was 14.2 against 12.9 /V, so the model's pass device gained current faster as the gate fell and vout dipped less. At slow and sf_cold_rc_low the kit's gm/ID rises from 19.3 to 20.2 /V between the two loads where the law's falls, so the law ran from 7% high at light load to 6% low at full load.
- The amplifier's poles slow down at light load, since each is a device's gm on its own node. At fast tmirror and tcascode are 22.0 and 22.0 ns at 50 uA against 17.6 and 10.1 ns at 2 mA. The cascode's time constant grows nearly as 1/itail (pcascode 1.01 to 1.13 over the corners) and the mirror's more slowly (pmirror 0.29 to 0.57).
- The pass device's gate capacitance grows by a quarter from light to full load (1.34 to 1.68 pF at fast, 1.42 to 1.78 pF at slow), and the model held the full-load value, which slowed the gate in the first 100 ns of the edge.

The law's range now reaches 50 mV below the light-load drive, and the regulation window weighs ten times more in its fit. Both poles take exponents from a second fit at the light-load point, and the gate's capacitance steps from cgs_light to cgs between the two drives. With the weighted law either refinement alone moves the undershoot 3 to 5 mV away from the transistors', and the two together bring it back. The undershoot at fast and slow, from the model's load-step deck of the run folder with its card edited by hand unless the row names a bench run (the hand runs weighted a narrower window, vsd from 0.1 V below to 0.3 V above its nominal value and currents from 30 uA to 4 mA, and fitted the law in numpy from the same pass_dc sweep):

====================================================================  ==========  ==========
Model                                                                 fast (mV)   slow (mV)
====================================================================  ==========  ==========
Transistors                                                           92.0        67.7
Run v2                                                                85.1        69.0
Law's range extended                                                  88.1
Law's range extended, poles with the tail (run v3)                    91.9        73.2
The same with each pole on its own branch's current, not the tail     90.9        72.2
Law's range extended, poles with the tail, gate capacitance with vsg  81.9        70.5
Weighted law                                                          90.9        65.9
Weighted law, poles with the tail                                     94.8        70.7
Weighted law, gate capacitance with vsg                               87.5        63.4
Weighted law, poles with the tail, gate capacitance with vsg (final)  90.0        68.7
====================================================================  ==========  ==========

In the hand runs with all three, the model's gate stayed within 1.5 mV of the transistors' through the edge at both corners (91.3 and 68.0 mV). Run v3 met every row too (undershoot error 0.1 to 10.2%), but read 8.1% high at slow and 10.2% at sf_cold_rc_low.

The model against the transistors at the five corners, from ``signoff sim signoff/gopal.toml model --corner CORNER --samples 0 -j 2`` with extracted gopal_ea and gopal_div, one corner after another (run folders under build/signoff/gopal.sim.model/spec/model/). The rejection error is the model's less the transistors'. Every model row was met at every corner.

=================================  ========  ========  ========  ============  ==============
Figure                             typical   slow      fast      fast_rc_high  sf_cold_rc_low
=================================  ========  ========  ========  ============  ==============
Undershoot, model (mV)             80.5      68.7      90.0      104.1         59.6
Undershoot, transistors (mV)       81.7      67.7      92.0      105.5         58.3
Undershoot error (%)               1.5       1.4       2.1       1.3           2.4
Overshoot, model (mV)              77.2      68.2      84.4      99.4          57.5
Overshoot, transistors (mV)        74.5      64.0      81.7      95.9          54.3
psrr at 1 kHz, model (dB)          71.8      88.8      74.4      76.0          65.9
psrr at 1 kHz, transistors (dB)    71.7      93.4      74.0      76.4          66.1
psrr at 10 kHz, model (dB)         65.23     67.20     66.13     62.20         63.46
psrr at 10 kHz, transistors (dB)   65.20     66.94     66.55     62.45         63.45
psrr error at 10 kHz (dB)          +0.03     +0.26     -0.42     -0.25         +0.01
psrr at 100 kHz, model (dB)        32.1      29.4      35.0      28.7          36.0
psrr at 100 kHz, transistors (dB)  31.8      28.9      34.9      28.4          35.3
Enable on, model (V)               0.566     0.587     0.526     0.467         0.499
Enable on, transistors (V)         0.562     0.599     0.523     0.465         0.502
Enable off, model (V)              0.536     0.559     0.494     0.436         0.470
Enable off, transistors (V)        0.540     0.547     0.496     0.438         0.467
Output at en 0.8 V, model (mV)     -0.01     -0.07     -0.19     -0.12         0.00
Same, transistors (mV)             -0.01     -0.07     -0.16     -0.12         0.00
Phase margin, model, 2 mA (deg)    98.3      103.0     94.2      100.7         94.8
Phase margin, model, 50 uA (deg)   57.1      62.8      53.2      57.3          57.5
Gain margin, model, 2 mA (dB)      10.2      7.8       12.6      10.3          10.8
=================================  ========  ========  ========  ============  ==============

The rejection error at 10 kHz after each step (run v1 is the four fixes of the fit, v2 adds the operating points from the sweep, v3 the law's range and the poles):

=====================  ========  ========  ========  ============  ==============
Run                    typical   slow      fast      fast_rc_high  sf_cold_rc_low
=====================  ========  ========  ========  ============  ==============
main, sign-off         -1.70     -1.12     -3.23     -2.15         -0.09
v1                     +0.07     +1.61     -0.23     +0.05         +1.35
v2                     +0.03     +0.22     -0.21     +0.09         +0.04
v3                     +0.03     +0.22     -0.26     +0.01         +0.04
final                  +0.03     +0.26     -0.42     -0.25         +0.01
=====================  ========  ========  ========  ============  ==============

From 3 kHz to 10 MHz the model's vout/vin stays within 0.65 dB of the transistors' at every corner but slow, where it reads 2.0 dB high at 3 kHz (the transistors reject 84 dB there), and its phase stays within 10 degrees. At fast the transistors' loop bench at 50 uA gives 51.7 degrees against the model's 53.2, where the model read 55.6 before its poles followed the tail.

Limits of the fit:

- Outside the regulation window the law is worse than before: up to 25% off at vsd of 0.1 to 0.2 V and up to 44% below 0.1 V (16 to 19% rms), against 14% and 29% before. Inside the window it is within 1.7% rms and 3.9% at worst at every corner. alpha sits at its lower bound of 1 at slow and sf_cold_rc_low.
- At slow the rejection below 1 kHz is a near cancellation (93.4 dB at 1 kHz on the transistors), and the model gives 88.8 dB.
- The DC loop gain is 1.6 to 3.4 dB low at typical and fast, and the overshoot on the step back 3.3 to 6.5% high at every corner.
- The capacitances other than the gate's own, the output conductance and the supply path are taken at full load only.
- At fast the gm law runs into its bound (kin0 at 100 /V, ikin 0.04 uA), where it reduces to a gm that follows the root of the tail current. It stays within 3% of the pair's gm over the sweep.
- The enable is a smooth step without hysteresis, and the hold and pull-down are linear.

Sweeps
------

``make sweeps`` (model/sweeps.py, outside CI) fits the model at typical, slow and fast through the model bench and runs it in ngspice on the rig of the benches: vin ramped from 1.62 to 1.98 V and back in 10 ms at 50 uA and 2 mA, the line step of bench/line_step.sp at both loads, the load ramped from 50 uA to 2 mA and back in 10 ms, and 41 random load steps of 1 us between 50 uA and 2 mA over 1 ms from a PWL drawn with a fixed seed. It writes every figure to doc/sweeps.rst and the random-step run to doc/gopal_sweeps.png. All of them are from the model. Beside the model it runs the transistors' line step and regulation benches at typical (extracted gopal_ea and gopal_div).

At the three corners the model's line regulation is -0.03 to -0.43 mV/V, the most at typical and 50 uA, and its load regulation -0.09 to -0.25 mV/mA, the most at fast. The worst excursion of the random steps is the first step from 50 uA to 2 mA at every corner (68.7 to 90.0 mV, the most at fast), and the worst overshoot is 30 to 38 mV. The transistors undershoot 67.7, 81.7 and 92.0 mV on the same step at slow, typical and fast (the model bench's transistor runs), which the datasheet quotes. At typical the model's load regulation is -0.165 mV/mA against -0.172 mV/mA on the transistors. On the line step at 2 mA the model gives 25.1 mV of overshoot and 25.0 mV of undershoot against 32.6 and 20.3 mV on the transistors. The previous sweeps, before the mirror change and the refit, gave -3.2 mV/V at slow and 50 uA. At slow the transistors' rejection at low frequency is a near cancellation (95.8 dB at 100 Hz and 2 mA, 0.016 mV/V), and the refitted model gives -0.03 mV/V at 2 mA and -0.08 mV/V at 50 uA. The model's feed-forward is linear, so it cannot show the saturation of the common-gate device on a rising edge (see Line step below), and its line transients must be read as a small-signal estimate.

.. include:: sweeps.rst

Crossings
---------

Each bench's shortest case was run once outside CI at four crossings of process, supply, temperature and passives: ss_hot_rc_high (ss, 1.62 V, 100 C, res and cap high), ss_cold_rc_low (ss, 1.62 V, -40 C, res and cap low), ff_hot_low_supply (ff, 1.62 V, 100 C, res and cap low) and ff_cold_high_supply (ff, 1.98 V, -40 C, res and cap low). ``make crossings`` runs ``signoff sim bench/crossings.toml BENCH --corner CROSSING --samples 0`` for each, on the same netlists as signoff/gopal.toml (gopal_ea and gopal_div extracted), and writes every case to doc/crossings.rst. No row missed at any crossing. The worst case of each bench:

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figure
     - Command
   * - regulation
     - ss_cold_rc_low, 50 uA
     - error 0.31 mV, pair drain-source 253 mV at 2 mA
     - ``signoff sim bench/crossings.toml regulation --corner ss_cold_rc_low --samples 0 --at iload=50u,2m``
   * - dropout
     - ff_hot_low_supply and ff_cold_high_supply, -40 C
     - 245 mV (the row's temperatures replace the crossing's)
     - ``signoff sim bench/crossings.toml dropout --corner ff_hot_low_supply --samples 0``
   * - loop
     - ff_hot_low_supply
     - 51.5 degrees at 50 uA, 37.8 at no load, gain margin 10.1 dB at 2 mA (ss_hot_rc_high)
     - ``signoff sim bench/crossings.toml loop --corner ff_hot_low_supply --samples 0``
   * - load_step
     - ss_hot_rc_high
     - undershoot 104.8 mV, 161.7 mV from no load
     - ``signoff sim bench/crossings.toml load_step --corner ss_hot_rc_high --samples 0``
   * - psrr
     - ss_cold_rc_low
     - 52.5 dB at 10 kHz, 28.0 dB at 100 kHz (ss_hot_rc_high)
     - ``signoff sim bench/crossings.toml psrr --corner ss_cold_rc_low --samples 0``
   * - quiescent
     - ff_hot_low_supply
     - 66.7 uA, ripple 0 mV
     - ``signoff sim bench/crossings.toml quiescent --corner ff_hot_low_supply --samples 0``
   * - noise
     - ff_hot_low_supply, 50 uA
     - 78.1 uVrms
     - ``signoff sim bench/crossings.toml noise --corner ff_hot_low_supply --samples 0 --at iload=50u``
   * - startup
     - ss_cold_rc_low
     - enable settles in 5.6 us, supply ramp in 4.4 us (ss_hot_rc_high), dip peak 1.55 V (ff_cold_high_supply)
     - ``signoff sim bench/crossings.toml startup --corner ss_cold_rc_low --samples 0``
   * - off_state
     - ff_hot_low_supply
     - 0.06 mV, 0.33 uA
     - ``signoff sim bench/crossings.toml off_state --corner ff_hot_low_supply --samples 0``

Dropout is specified at the slow corner only. The fast process at -40 C gives 245 mV, 22 mV more than the slow corner, which the slow-corner row does not see. Noise at ff_hot_low_supply is within 2 uVrms of the stretch bar.

.. include:: crossings.rst

Output rise below the supply range
----------------------------------

The dropout curve (``signoff sim signoff/gopal.toml dropout --corner slow --at temp=-40,100``, extracted core, doc/gopal_dropout.png) shows that vout still leaves its band upward, not downward. At ss and -40 C it leaves near vin = 1.435 V and peaks at 1.302 V near vin = 1.345 V, which is well above the 1.233 V recorded for the first amplifier under the headroom note. At 100 C it rises steadily to 1.219 V at vin = 1.30 V. Both lie below the specified supply range, and the dropout row is met (223 mV). The cause of the larger peak has not been traced, and nothing has been changed for it.

Line step
---------

The line_step bench (vin from 1.62 to 1.98 V and back in 1 us at 2 mA, ``signoff sim signoff/gopal.toml line_step --corner CORNER --samples 0``, extracted core) gives an overshoot of 27.6 to 41.8 mV over the four corners, the most at fast_rc_high, and an undershoot of 19.4 to 24.1 mV. On the rising edge vout climbs by 32 mV at typical and stays flat until the edge ends (doc/gopal_line_step.png). The feed-forward device can only give up its 0.5 uA idle current when vin rises, while the edge asks for 7 pF times 0.36 V/us, about 2.5 uA, so the feed-forward saturates on a rising edge and acts in full only on a falling one. Afterwards vout sits about 6 mV low for 5 us while the clamp node discharges, for the same reason as the start-up recovery above. No limit of the specification covers a line step. A larger idle current would shorten both, at the cost of quiescent current, and has not been tried.

Output lifted by a supply ramp while disabled
---------------------------------------------

A review of the repairs found that a supply ramp with en low lifted the disabled output to 0.49 V (10 us ramp), 0.67 V (1 us) and 1.27 V (100 ns) at the fast corner. The off_state bench had measured only the settled output. During a ramp enb stayed low, because its only pull-up is the weak first pfet of the enable restore, while en_full followed vin, so both the gate hold and the output pull-down were off while the gate lagged vin. The first cut had driven the gate hold from en directly. Two 7 um MIM capacitors in gopal_bias and in gopal_pass, one from enb to vin and one from en_full to vss, now start the restore in its disabled state. The off_state bench also ramps the supply in 1 us and 100 ns and prints the highest output of its three ramps, judged by the project row off_state_ramp (at most 100 mV). ``signoff sim signoff/gopal.toml off_state --corner fast --samples 0`` gives 78 mV with the capacitors and 1270 mV without them, where the row is missed. Start-up after a ramp and after an enable moved by less than 0.1 us.

Current returns in the budget
-----------------------------

A review of the budget (RR3) found that it had pair, mirror, divider and systematic terms only, while gopal_ea returns bias current into its signal nodes. xnb sets the pbias line through the diode xpb0, whose copies xpb1 (into cascode, and through xcd into diode), xpb2 and xpb4 (into drain) each return 0.5 uA at typical, and xffs sets the feed-forward device's 0.5 uA, which xpb4 returns. A threshold error in any of these moves the pair's balance. The review measured the input-referred sensitivities at typical and 2 mA on the schematic, each gate shifted by 1 mV: 0.069 for xffs, 0.070 for xnb, 0.045 to 0.050 for xpb0, xpb1, xpb2 and xpb4, 0.004 for xcd and 0.0015 for xff.

The budget now has a current-return term. Each return adds sigma_in = gm_eff sigma_VT / gm_pair at the input, with gm_eff = gm / (1 + gm R) for a pfet over its source resistor, whose own mismatch adds gm R / (1 + gm R) of its relative error to the current. The currents are the fixed tail scaled by W/L against xtail at each corner, and gm comes from the gm/ID tables. The returns are summed in rss as independent draws, which is conservative where a shared source (xnb, xpb0) moves copies on both sides of the pair. The cascodes xcd and xff move no current of their own and are left out, and so is xpb3, which feeds the replica limit. The term enters the offset sigma and the random sum at vout with an allocation of 2.0 mV, so the allocations total 8.2 mV and 1.21 mV of offset sigma against the limits of 18 and 1.5 mV.

The tables had no pfet_01v8 at l=3, so ``Tables.at`` interpolated gm/ID in log L between l=2 and l=4. ``make gmid`` now sweeps l=3 as well. The interpolated value was 0.6% low (15.81 against 15.90 at typical and 0.067 uA/um).

The kit draws nfet_01v8 mismatch as 3.356 mV um over the root of the area, times the subckt's geometry factor (1.103 at w=2 l=4), so a w=2 l=4 device has 1.31 mV. A deck of 200 diode-connected devices at 0.5 uA, run three times with seeds 7 to 9 from the tt_mm library (build/returns/avt/avt.sp, not kept in the repository), gave 1.28 mV for nfet_01v8 w=2 l=4 and 1.17 mV for pfet_01v8 w=7.5 l=3, against 1.31 and 1.23 mV from the kit's coefficients. The review's 40-sample pair figure of 2.25 mV (1.59 mV a device) is above both, and the budget takes the kit's coefficient.

Against the review's measured sensitivities the term is conservative. At typical and 2 mA it gives 0.089 for xnb and xffs and 0.054 for each pbias source. Its one-sigma input figure is 0.18 to 0.25 mV at 2 mA and 0.34 to 0.36 mV at 50 uA, where the pair's gm is lower, which is 1.53 to 1.62 mV at 3 sigma at vout. Figures from ``make budget`` and ``.venv/bin/python budget/budget.py --tables build/gmid --adaptive build/budget/sim --signoff /work/main/build/signoff/gopal/spec/values.csv``, schematic sizes, beside the sign-off run's mismatch rows (30 samples, schematic):

=============================================  ===============  ===============  ================
Figure                                         Without returns  With returns     Sign-off run
=============================================  ===============  ===============  ================
offset sigma at typical and 2 mA (mV)          0.73             0.76             0.77
random sum at vout, 3 sigma (mV)               3.76 to 3.95     3.85 to 4.27     4.31 to 4.81
total with the systematic term at vout (mV)    4.01 to 4.33     4.09 to 4.64     -4.85 to 4.99
=============================================  ===============  ===============  ================

The run's spread is half the distance between its 3-sigma bounds at each corner and load, and its total is the larger bound. The budget's random sum now reads 0.87 to 0.91 of the run's spread, up from 0.82 to 0.87.

Rows of the drawn blocks shown to fail
--------------------------------------

Each row of the two block configurations was run once on a copy of its schematic with a fault it guards against (``signoff sim signoff/gopal_ea.toml ea_offset --corner slow,fast --samples 30 --schematic`` and ``signoff sim signoff/gopal_div.toml divider --corner slow,fast --samples 30 --schematic``). With the pair shrunk from w=20 l=8 to w=2 l=1, the offset sigma was 3.77 mV at fast, and ea_offset_sigma and ea_offset_extremes were missed. With the divider's units shrunk from w=2.85 l=88 to w=0.35 l=2, the error's 3-sigma bounds were -62.3 and +52.9 mV at slow, and divider_error and divider_error_extremes were missed.


Pair headroom at the sf corner
------------------------------

At sf, 1.62 V and -40 C with res and cap low, the signed-off design gave psrr_10k 38.5 dB on the extracted core (``signoff sim build/skew/skew.toml psrr --corner sf_cold_low --samples 0``, a copy of gopal.toml with that corner added), and 39.2 dB on the schematic. The slow pfets raise the mirror's VSG to about 1.20 V, and the fast nfets lower the pair's VGS, so the tail rises to 0.18 V. The diode-side pair device then had 189 mV across it at 2 mA with a vdsat of 122 mV, and its gm/gds was 43 against 208 at typical (operating point of the regulation deck at 2 mA, schematic). Its current moved with its drain voltage, so the offset moved with vin and the rejection fell to the DC line rejection.

Balancing the pair's drains was tried first, by widening xcd so that the output side's drain sits at the diode node's voltage at 2 mA. With xcd at 4 um psrr_10k rose to 48.1 dB, but the adaptive tail's own loop (next section) turned to a gain of -4.0 at 2 mA, and with xcd at 8 um psrr_10k fell to 27.4 dB with a loop gain of -13. Near its knee the pair's balance is too sensitive for a trim of one device.

The mirror is now l=1 at the same area (w=240, W/L of 240), which holds its VSG near 1.15 V at sf and -40 C (a one-device deck at 8.6 uA gave 1.201 V at w=120 l=2 and 1.153 V at w=120 l=1). At w=150 l=1 the budget's mirror term was 2.65 mV at fast against its 2.3 mV allocation (``make budget`` failed), so the width went to 240 um, which gives 2.14 mV. xcd is now 3 um, which holds the two drains within a few mV at full load. The diode-side device has 248 mV at sf, 1.62 V, -40 C and 2 mA (schematic), and psrr_10k there is 63.5 dB with the amplifier extracted (``signoff sim signoff/gopal.toml psrr --corner sf_cold_rc_low --samples 0``).

The extra headroom also moved the dropout at slow and -40 C from 223 to 120 mV (``signoff sim bench/crossings.toml dropout --corner slow --samples 0 --schematic``), since the amplifier now keeps its gain down to a lower supply and the output leaves its band downward, where the pass device runs out of drive, instead of upward.

The adaptive tail's own loop
----------------------------

The replica's current feeds the copy xsc, which adds to the pair's tail. A change of tail current reaches the gate through any imbalance of the pair, and the gate sets the replica's current, so the path gate, replica, sense diode, copy, tail, pair, gate is a loop of its own, which the outer loop hides in steady state. At sf, 1.62 V and -40 C its gain exceeded 1 at 2 mA, the loop bench saw a broken outer loop that started at -178 degrees, and bench/measure.py refused it (phase_margin, gain_margin and no_load_margin not measured at 1.5 and 2 mA).

bench/inner_loop.sp measures that loop's DC gain. A 1 GH inductor from vout to sense and 1 F from sense to ground keep the outer loop closed for the operating point and open above a few mHz. A test current into the sense diode's node, xea.sensed, sees the node's own impedance Z0 times 1/(1 - L), where L is the inner loop's gain. Above the gate's pole the loop has fallen away, so the bench takes L = 1 - Re(Z(100 kHz)/Z(0.1 Hz)) and prints the phase of Z(100 kHz) beside it. That phase is the node's own capacitance, and it stays within 7.1 degrees of zero (at no load, in ``signoff run signoff/gopal.toml``), which moves L by at most 0.015. The project row inner_loop holds L between -0.5 and 0.5 at every load from 0 to 2 mA and every corner, since a strongly negative gain also upsets the balance that the rejection relies on.

On the signed-off amplifier the bench gives L = 1.42 at sf, 1.62 V, -40 C and 2 mA with the amplifier extracted, and 1.24 on the schematic (``signoff sim signoff/gopal.toml inner_loop --corner sf_cold_rc_low --samples 0 --schematic --at iload=0,50u,300u,1m,2m`` with the earlier gopal_ea.spice in place), so the row is missed. With xsc halved on that copy, L is 0.59 and the row is still missed. With the mirror at l=1 and xcd at 3 um, L lies between -0.09 and 0.33 over typical, slow, fast, fast_rc_high, sf_cold_rc_low, fs_hot_high_supply_rc_low and fs_hot_low_supply_rc_high at 0 to 2 mA (schematic), and between -0.09 and 0.09 at sf_cold_rc_low with the amplifier extracted.

Dropout below 1.3 V
-------------------

At fs, 1.62 V, 100 C with res and cap high, the dropout bench reported that vout never left its 1% band, since its sweep stopped at vin = 1.3 V and the dropout there is under 100 mV. The sweep now runs to 1.0 V at the same 1 mV/us, and the crossing is found at every corner of ``make crossings`` (doc/crossings.rst). The slow corner gives 120 mV at -40 C and 43 mV at 100 C in the sign-off run.

Passives written as drawn
-------------------------

The Miller and feed-forward capacitors were single 59 um plates and the benches' 200 pF a single 316 um plate, while the kit's cap_mim_m3_1 stops at 30 um. Each 7 pF capacitor is now four units of 29.5 um in parallel (xcc_1 to xcc_4, xcff_1 to xcff_4), and the 200 pF is spice/gopal_cout.spice, 110 units of 30 um that spice/gopal_cout.py writes. The kit's model has no edge term, so four units of 29.5 um hold 0.5% more than one plate of 59 um, and 110 units of 30 um 200.0 pF against 199.9 pF. The rig and the amplifier's offset bench use gopal_cout, and signoff/gopal.toml lists it as a cell. The budget reads a resistor written in pieces (xrd_1, xrd_2) as one resistor with a head a piece, and a capacitor written in units as their sum, with known-answer tests against the kit's model. The Miller capacitor's planted fault now adds six units, which gives 17.5 pF.

Current limit and supply events
-------------------------------

The regulator has no current limit. With vout shorted to vss through 1 Ohm at 50 uA of load (bench/short.sp, the short from 100 to 200 us through a bench switch), the signed-off design drew 115 to 306 mA, and on release vout peaked at 1.62 to 1.98 V. The start-up bench's events (supply ramps of 10 us, 1 us and 1 ms at 1 mA, enable edges, and a dip of vin to 1.2 V for 10 us with 1 us edges) peaked at 1.47 to 1.55 V. In each case the amplifier had driven the gate to its floor while vin was low or vout was held down, and the fully-on pass device carried vout up when the cause went away. These figures are from ``signoff sim`` of the short and startup benches at typical, slow, fast, fast_rc_high, sf at 1.62 V and -40 C, and fs at 100 C at both supply ends (res and cap low at 1.98 V, high at 1.62 V), on the signed-off gopal_pass with the earlier amplifier, and they miss the project rows short_current (4 to 10 mA), short_release (at most 1.30 V) and event_peak (at most 1.30 V). The rows stand in signoff/pending.

One attempt was carried as far as a sign-off run. It added to gopal_pass three paths that pull the gate towards vin through one pfet, xpull, biased from a line of its own that was off with en low:

- a current limit from its own replica finger into a 40 kOhm res_high_po and a detector, shorted by an nfet on vout while vout was in its band, so that it could not clip the load step or the dropout;
- a slope limit, four 22 um MIM units from vout into a diode held at its threshold, so that a fast rise of vout pulled the gate up within tens of nanoseconds;
- a headroom clamp that held vout 0.1 to 0.2 V below vin while the amplifier had no headroom.

In ``signoff run signoff/gopal.toml`` with the repaired amplifier it met short_current (4.82 to 8.04 mA), short_release (1.2004 V at worst) and event_peak (1.247 to 1.269 V). It also broke four things. The loop and inner-loop benches found a second DC operating point at typical and 1 mA, with vout at 0.94 V, after ngspice's gmin and source stepping failed, so phase_margin, gain_margin and inner_loop could not be measured there. Start-up after enable slowed from 7.5 to 38.7 us at slow, against the 50 us limit, since the slope limit acts on the output's own rise. The dropout at slow and 100 C rose from 43 to 230 mV, since the clamp engages inside the dropout window. A review of the paths (design review P1 to P3) found that the slope limit overcorrects on a load release, from 2 mA to 50 uA with 1 us edges to 1.183 V after a peak of 1.272 V at typical. The paths were withdrawn from gopal_pass, and the rows are pending with this attempt's figures.

The enable restore's power-on capacitor on en_full grew from 7 to 20 um (0.8 pF) and the output pull-down from w=4 to w=8 in the same work, and they stay, since below about 0.6 V of supply the fast pfets' leakage lifted en_full by 0.2 V and kept the gate hold off (design review S3). off_state_ramp at fs, 1.98 V, 100 C, res and cap low fell from 159 to 69 mV (``signoff sim bench/crossings.toml off_state --corner fs_hot_high_supply_rc_low --samples 0``).

Protection, second attempt
--------------------------

The second attempt keeps the plan's two parts, a current limit and a fast path on the gate, in gopal_pass, and answers the review of the first (design review P1 to P4). It has no clamp on vout's headroom of its own and no gating by vout's level. All figures below are from ``signoff sim signoff/gopal.toml BENCH --corner CORNER`` at the five CI corners with the extracted amplifier and divider and the other leaves as schematics, and, where named, from one-off decks of the same netlists in a scratch folder (``build/prot``, not committed), which ran the dip, the short, the load release and a load ramp alone.

The parts, each with what it met on the way:

- A bias line of 0.3 to 0.9 uA, off with en low, from which the dead bands are ratios.
- One gate pull-up, xpull, sixteen times the diode xpulld on a node, pull, that rests within about 60 mV of vin because xpullc's four units of the bias line outrun what the slope path's mirror draws at idle (two units). First tried at nine against eight: channel-length modulation lost the dead band, pull sat 0.38 V below vin at typical and 0.6 V at slow and 100 C, and the path worked at idle. That run gave psrr_10k 36.6 dB at fast_rc_high, psrr_10k_hot 25.4 dB at slow and 100 C, dropout 214 mV at slow and 100 C, quiescent 79.2 uA at fast, and a loop gain starting at -172 degrees at slow, 1.98 V, 100 uA. At two against one every one of them came back to its figure without the protection. The pull-up was first drawn at l=0.35, where the kit's pfet has a threshold near 0.93 V: it gave 9 uA, so the limit could not beat the amplifier's sink. At l=0.18 it leaked 20 nA into the gate at ff, 1.62 V and 100 C, as much as the gate hold, with pull resting 60 mV below vin. The model bench took it for gate-hold leakage, and the first clean-clone CI of this attempt missed model_psrr_10k_error at fast_rc_high (-6.5 dB, the model's 54.8 dB against the transistors' 61.4 dB). At l=0.25 the leakage is 0.2 nA and the error -0.65 dB (``signoff sim signoff/gopal.toml model --corner fast_rc_high``), and the dip, short and release figures moved by less than 5 mV and 0.05 mA (scratch decks).
- A current limit from a replica finger of its own, xlimrep, whose drain sits on a cascode on cbias, the same bias as the amplifier's replica cascode, so in dropout it reads the pass current at the pass device's own drain voltage and needs no knowledge of vout (the first attempt's gating by vout is gone). Its current into 43 kOhm drives a detector onto pull. A 1 Ohm short draws 4.65 (fast_rc_high) to 9.32 mA (sf_cold_rc_low), and vout is back at 1.2003 V or less after the release. In regulation the limit acts at a lower current than in the short: a load ramp to 12 mA left the 1% band at 2.5 mA at ff, 1.62 V and 100 C (scratch deck, RL=90). During the short the pass device has all of vin across it while the replica, whose cascode cannot go below one threshold, has about 0.6 V, so the replica under-reads about twice. With a weaker pull-up (l=0.35) and 60 kOhm the limit began at 2 mA at that corner and the dropout there was 282 mV.
- A slope path: 2 pF from vout into a diode held at a quarter of the bias line, mirrored eight times onto pull. A rise of vout above about 0.04 V/us at slow to 0.11 V/us at fast pulls the gate up in proportion, so on the release of a short the output climbs slowly and the loop catches it. With the mirror and pull-up at 4 and 64 on 1 pF (and on 2 pF) the path set off a relaxation at start-up: the gate rose 0.3 V in each kick and the output climbed in steps for 15 us, or never reached regulation. A capacitor from vin into the same diode, meant to act on the supply's return from a dip, was dropped: the dip's falling edge pulled the node 0.2 V below its bias, and the path then acted a third of a microsecond late.
- A headroom sense, xtd, a pfet from vout with xbiasd's gate voltage. With the slope path alone the dip of vin to 1.2 V still peaked at 1.32 to 1.35 V, since the path had to see the rise exceed its dead band and then out-pull the amplifier's full sink, with the gate at its floor. As vout comes within about 0.1 V of vin, xtd feeds the slope diode and closes the dead band, so the path acts on the first millivolts of the rise. It also holds vout 75 to 90 mV below vin at 50 uA, and that sets the dropout at 100 C. At l=2 the dip still peaked at 1.30 V at fast; at l=1 it peaks at 1.21 to 1.28 V.

Results on the five CI corners: short_current 4.65 to 9.32 mA, short_release 1.2007 to 1.2034 V, event_peak 1.212 (fast_rc_high) to 1.283 V (fast), the 200 ns dip 1.20 to 1.25 V (1.64 V before), and release_dip 7.8 to 17.1 mV (a new project row on the load step: the lowest output after the 2 mA release, the overcorrection of P1; the scratch deck gave 17.4 mV at fast without the protection). The row was shown once to fail: in a copy with the slope capacitor four times larger and the pull-up 64 times its diode, ``signoff sim signoff/gopal.toml load_step --corner typical`` gave release_dip 68.7 mV, and undershoot 173 mV since the output no longer settled at 50 uA. The fast line step (1.62 to 1.98 V in 100 ns) overshoots 96 to 146 mV, against 192 to 200 mV before, and dips as before.

What it costs, against the same benches on the circuit without the protection (main, same day):

- Dropout at 100 C: typical 36 to 127 mV, slow 43 to 133 mV, fast 31 to 121 mV, fast_rc_high 32 to 135 mV. The locked row's worst case moves from 120 mV (slow, -40 C) to 133 mV (slow, 100 C), 117 mV below its 250 mV bar; sf_cold_rc_low stays at 152 mV.
- Quiescent current: 55.7 to 58.7 uA at typical, 67.5 to 71.9 uA at fast, 8.1 uA below the 80 uA bar. The bias line at half its current brought this back by 2.7 uA, but halved the dead bands: the limit then acted from 2.1 mA in regulation at fast_rc_high, where the dropout at 100 C was 255 mV and psrr_10k 48 dB. It was not kept.
- Start-up after enable: 4.6 to 9.8 us at typical, 7.6 to 18.1 us at slow, since the slope path holds the output's rise. The 1 us and 1 ms supply ramps with en on vin peak at 1.20 to 1.21 V.
- Undershoot, phase margin, gain margin, inner loop and psrr_100k within 0.2 mV, 0.5 degrees, 0.05 dB, 0.02 and 2 dB of their earlier figures; psrr_10k at fast_rc_high 61.4 dB (62.6 dB).

Corners in CI
-------------

Sign-off holds five corners: the locked typical, slow and fast, and the project's fast_rc_high (ff, 1.62 V, 100 C, res and cap high) and sf_cold_rc_low (sf, 1.62 V, -40 C, res and cap low). sf_cold_rc_low is where the pair's headroom is least (S1, S2). fast_rc_high holds the worst undershoot (106 mV) and the least supply rejection at 10 and 100 kHz among the corners run. The sixteen other corners (sf and fs cold at 1.62 V and hot at both supply ends with res and cap low and high, ss at 1.98 V and -40 C, and the four crossings of the first review) run by ``make crossings`` into doc/crossings.rst, which lists each row's worst case and whether its corner runs in CI.

Two project corners cannot hold every row's worst case. ``make crossings`` on this revision (doc/crossings.rst, extracted core, the sixteen corners outside CI) met every row at every corner except the three pending protection rows, and put these worst cases outside the five corners, each with its figure in CI beside it: gain_margin 6.54 dB at fs, -40 C, 1.98 V, res and cap high, 2 mA (7.09 dB), inner_loop 0.34 at fs, 100 C, 1.98 V, res and cap low, 1 mA (0.22), phase_margin 51.3 degrees at sf, 100 C, 1.98 V, res and cap low, 50 uA (51.7), no_load_margin 37.8 degrees at the same corner (38.1), undershoot 106.9 mV at sf, 100 C, 1.62 V, res and cap high (105.5), off_state_ramp 73.9 mV at fs, 100 C, 1.98 V, res and cap high (60.1), and the stretch rows noise 78.8 uVrms at fs, 100 C, 1.98 V, res and cap low (77.7) and psrr_100k 28.0 dB at ss, 100 C, res and cap high (28.4). Each stays within its bar. The least margin is the gain margin's 0.54 dB, at an fs corner that CI does not hold. The gain margin row runs at both supply ends at every CI corner, which brings the S9 case (ss at 1.98 V and -40 C) into CI.

Compensation layout
-------------------

gopal_comp is drawn by ``gopal_comp()`` in layout/gopal_core.py. The Miller capacitor is four cap_mim_m3_1 units of 29.5 um in two rows of two, 0.84 um apart and all in the same orientation, on one met3 plate of 60.12 um that carries vout. The capm tops are joined in met4 by a 4 um bar through the middle of each row, with via3 on a 1 um pitch wherever a bar crosses a unit, and by a 4 um link between the two bars at the centre of the array, so every unit carries the same share of met4. The nulling resistor xrz (w=1 l=19.5) stands left of the plate between two dummies, in a p+ ring that is vss. Its upper head reaches the upper bar through met2, a met3 island 1.5 um clear of the plate, and a met4 link. gate is labelled on xrz's lower head and vss on the ring in met1, and vout on a met3 tab at the plate's lower left corner. The cell is 4,165 um2.

The bars replace the full met4 sheet that ``capacitor_unit()`` draws, because Magic counts met4 over the met3 plate as plate capacitance (the tool item extraction_mim_overcount in signoff/pending). In ``signoff extract signoff/gopal_comp.toml gopal_comp`` on a copy drawn with full sheets, 305 fF lay between mid and vout. With the bars it is 68.7 fF, and the extracted wiring is 132.8 fF in all, of which 7.5 fF is from mid to vss, 55.7 fF from vout to vss and 0.9 fF from gate to vss. The wire-load capacitor cwmid (20 fF) has left spice/gopal_comp.spice.

Magic extracts the four units as w=29.5 l=29.5 and xrz as sky130_fd_pr__res_high_po w=1 l=19.5, the schematic's sizes. The network's series resistance and capacitance below were fitted as in model/model.py (``series_rc``) to an AC run from 1 kHz to 10 MHz with gate driven and vout and vss grounded, in a one-off ngspice deck with each corner's sign-off header and mismatch off:

========  ==========================  ==========================
Corner    Rz, extracted (schematic)   Cc, extracted (schematic)
========  ==========================  ==========================
typical   6.710 kOhm (6.712)          7.112 pF (7.035)
slow      7.347 kOhm (7.348)          7.972 pF (7.895)
fast      6.030 kOhm (6.031)          6.298 pF (6.221)
========  ==========================  ==========================

The extracted Cc is 77 fF (1.1%) larger, which is the wiring from mid to vout and vss. The phase margin of comp_phase_margin on the extracted gopal_comp comes from ``signoff run signoff/gopal_comp.toml -j 2``, and the schematic's, in parentheses, from ``signoff sim signoff/gopal_comp.toml comp_loop --corner CORNER --schematic --at iload=50u,100u,300u,1m,2m``. In both the other leaves are schematics.

=======  ================  ================  ================
Load     Typical (deg)     Slow (deg)        Fast (deg)
=======  ================  ================  ================
50 uA    57.67 (57.37)     63.60 (63.33)     53.75 (53.41)
100 uA   66.66 (66.37)     72.44 (72.18)     62.16 (61.82)
300 uA   81.29 (81.05)     85.30 (85.11)     77.50 (77.20)
1 mA     92.51 (92.33)     95.88 (95.72)     89.61 (89.39)
2 mA     98.04 (97.86)     102.39 (102.22)   94.52 (94.32)
=======  ================  ================  ================

That run found no DRC error in Magic or KLayout, and LVS matched 5 devices and 3 ports. It ended SIGNOFF OPEN, not PASS: signoff fails a row whose bench holds a listed cell without a layout ("has no layout yet"), and every leaf but gopal_comp is still a schematic here. The row's own item comp_phase_margin/schematic, which simulates the extracted gopal_comp with the other leaves as schematics, passed at 53.75 degrees.

The row was shown once to fail. In a copy with one capacitor unit drawn and written (1.75 pF), ``signoff run signoff/gopal_comp.toml -j 2`` gave 14.4 degrees at fast and 50 uA, missed 10 of the 15 cases and ended SIGNOFF FAIL. The row is weak on the resistor: in a copy with xrz at one tenth (l=1.95, about 0.67 kOhm) both drawn and written, the same run still met it at 46.3 degrees (fast, 50 uA). Drawn alone at l=1.95 against the schematic's 19.5, the same copy failed LVS on xrz's length.

Output capacitor layout
-----------------------

gopal_cout is drawn by ``gopal_cout()`` in layout/gopal_core.py: 110 cap_mim_m3_1 units of 30 um in ten rows of eleven, 0.84 um apart, on one met3 plate that carries vss, with a 6 um tab below the array for the vss port. The capm tops are joined in met4 by a 4 um bar through each row, with via3 wherever a bar crosses a unit, and by 4 um links across every gap between rows, one at each column. The cell is 106,290 um2, and gopal_ldo now holds it, so the benches' rig lost its own capacitor and the model takes its capacitance (cload) from an AC run of gopal_cout at the corner (199.99 pF at typical).

The first drawing put a full met4 sheet on every unit, as ``capacitor_unit()`` does. ``signoff run signoff/gopal_cout.toml`` then extracted 8.87 pF between vout and vss beside the 110 units, the met4-over-met3 count of the tool item extraction_mim_overcount, 4.4% of the capacitor. With the bars it extracts 2.79 pF (``signoff run signoff/gopal_cout.toml --only drc,lvs,pex``), DRC and LVS clean in both.

Leaf configurations
-------------------

signoff judges a row of an analog configuration only when every cell that its bench simulates is drawn ("has no layout yet; met on the schematic" otherwise), so a leaf's row could not pass with the other leaves as schematics, as the plan's table of configurations reads. gopal_comp.toml, gopal_cout.toml and gopal_pass.toml list every leaf, each with its layout once it is drawn, and their rows simulate every drawn leaf extracted. gopal_bias.toml's bench holds the reference alone.

Pass device layout
------------------

gopal_pass is drawn by ``gopal_pass()`` in layout/gopal_core.py. The pass device is six rows of 42 fingers (w=6 l=0.18) in three pairs. The two rows of a pair face each other across a 1.4 um gap, and their poly bars lie on the outer sides, contacted above every finger and strapped in met1 to a gate bus on the left. Every row carries two met2 straps, 2.82 um wide, vin over its lower half and vout over its upper half, with a via1 column on each source or drain column under its own strap. The vin straps join a 5 um met2 bus on the right, the vout straps a 5 um met2 bus on the left, and each bus is labelled as its port. An n-tap stripe runs along each pair's gap, joined in li to the well's ring, so every finger lies within 15 um of a tap.

The matching that the block needs is written beside ``pass_array()``. xrep and xlimrep are fingers of the middle pair, xrep in its lower row and xlimrep in its upper one. Each is drawn as a pass finger with vin on its left, on the same gate bar and vin strap, and each ends the left half of its row, since its drain must not be shared with a pass finger. A diffusion break of 0.5 um follows it. The two middle rows hold 41 pass fingers each and the other four 42. xrep's drain rises and xlimrep's falls into the gap, where both turn right and leave the array in met1 under the vin bus.

The other devices stand right of the vin bus in rows, with met2 channels between them, as in gopal_ea. The bottom row holds the nfets, and beside them the three cascodes xrc, xlimc and xcb, each in a well tied to its own source (replica, limd and vout). The second row holds the pfets on the vin well, with xpullc, xbiasd and xslopeb, the units of the bias line, side by side. The top row holds the MIM units xslc (30 um), xcenf (20 um) and xcenb (7 um) and the two resistor chains, each with a dummy at each end. The array's gate, replica and limd reach the first channel by met1 columns beside it, vin joins that channel's vin track at the bus, and vout crosses the array in met3.

The output and supply paths are sized from the kit's technology LEF (sky130_fd_sc_hd), which gives 2.8 mA/um for met1 and met2, 0.29 mA a via1 and 0.36 mA an mcon at a junction temperature of 90 C. At the current limit's top figure of 10 mA each bus carries 2.0 mA/um and each row's strap 0.6 mA/um. The vout net has 126 drain columns with 8 via1, 16 mcon and 17 licon each, so 1,008 via1 carry 10 uA each. The vin net has 132 source columns with the same cuts.

The two resistors are drawn in series pieces, joined head to head, and the schematic lists them as drawn. xrcb is ten pieces of w=0.35 l=29.13 and xlimres three pieces of w=0.69 l=29.26. Each piece adds one contact head to the chain, so the pieces are shorter than a tenth or a third of the bar, by as much as the nine or two extra heads and the model's 0.247 um of end length add. In ngspice, with the sign-off header and mismatch off at 27 C, the chains and the single bars of the previous schematic read:

==============  ==============  ===========  ===========
Resistor        typical (kOhm)  slow (kOhm)  fast (kOhm)
==============  ==============  ===========  ===========
xrcb, bar       299.45          329.78       264.14
xrcb, chain     299.46          329.79       264.24
xlimres, bar    42.914          48.084       37.177
xlimres, chain  42.919          48.082       37.199
==============  ==============  ===========  ===========

The spice file has lost its wire-load capacitors. ``signoff run signoff/gopal_pass.toml -j 2`` gives no DRC error in Magic or KLayout, LVS matches 40 devices and 6 ports, the bounding box is 151.9 by 77.8 um (11,817 um2), and the extraction holds 1,228 fF and 10,764 resistors of wiring. The planted fault tests/faults/pass_replica_drain_on_vout.patch gives the replica drains the via1 row of a vout column, and LVS fails on it.

The first DRC run failed for four causes. The vin bus had been drawn from the array's edge and not from the ring's inner edge, 0.04 um from the ends of the vout straps (72 met2.2, 34 met2.3b and 2 m2.3ab errors). The bus now starts at the ring's inner edge, 0.54 um from them. Magic found 8 LU.3 errors, fingers of the middle pair 15 to 16 um from the ring, and the n-tap stripes in the gaps were added. The diffusion break left two psdm edges 0.25 um apart (psdm.1, 0.38 um), and psdm now bridges the break. The via2 row that lands vout's met3 on its track lay beyond the track's end (via2.4a), and the track now reaches over it.

Extraction with parasitics "rc" (the resistance carries the load current) gives 10,764 resistors, 7,208 of them on vin and 3,314 of those above 100 kOhm. The n-well under the array belongs to vin, and the resistance extraction carries it as a network of its own (node w_18668_n48 in the extraction's flat.res.ext). The dropout bench, which runs in 8 s on the schematic, was stopped after 16 minutes a corner with ngspice's default solver (Sparse 1.3). With KLU the same deck took 3 min 24 s. signoff/gopal_pass.toml therefore sets ``[spice] options = "klu"``, which is safe there because no bench of that configuration runs .noise. The short bench took 39 minutes for its three corners with KLU, two runs at a time.

Figures on the whole regulator follow, with gopal_pass extracted ("rc") and the other leaves as schematics, against the same benches on every schematic. The dropout figures at slow are those of ``signoff run signoff/gopal_pass.toml -j 2``. The rest come from ``signoff sim`` on a scratch configuration under build/ (not committed) that adds two benches to signoff/gopal_pass.toml: bench/short.sp, and a copy of the regulation bench whose gopal_ldo carries zero-volt sources on gopal_pass's vout and isense ports, since the extracted devices cannot be probed by name. The schematic runs add ``--schematic``. The scratch runs were made on the draw before the vss and isense labels were moved apart along their tracks, a change that moved the extracted dropout at slow and 100 C from 124.99 to 124.98 mV and left the -40 C figure at 122.32 mV.

Dropout at 2 mA (pass_dropout, dropout_mv):

=================  ==============  ==============
Corner             Schematic (mV)  Extracted (mV)
=================  ==============  ==============
slow, -40 C        119.58          122.32
slow, 100 C        133.33          124.98
typical, -40 C     85.25           86.93
typical, 100 C     126.57          126.85
fast, -40 C        103.60          103.42
fast, 100 C        121.28          128.98
=================  ==============  ==============

The row pass_dropout holds at most 250 mV at slow, -40 and 100 C. The metal's resistance adds 1.5 mV at slow and -40 C (120.78 mV with parasitics "c"). At 100 C the extracted figure lies 8.4 mV below the schematic's at slow and 7.7 mV above it at fast. At slow and 100 C the capacitance-only extraction gives 124.45 mV as well, so the difference does not come from the metal, and the pass device's junction areas set to the extracted totals on the schematic changed nothing (133.33 mV). At 100 C the dropout is set by the headroom sense xtd, and the cause was not traced further.

Replica ratio, the current out of gopal_pass's vout port against the current out of its isense port, at the end of a 200 us run. The pass device also feeds xcb's bias current (0.4 to 1.2 uA) inside the block, which never reaches the vout port, so the ratio at 50 uA reads up to about 1% low against the devices' own currents. On the schematic the same runs agree with the device probes of the regulation bench (225 and 258 at typical).

=================  ==========  ==========
Corner and load    Schematic   Extracted
=================  ==========  ==========
typical, 50 uA     223.2       223.2
typical, 2 mA      257.8       257.6
slow, 50 uA        239.0       234.0
slow, 2 mA         269.2       264.0
fast, 50 uA        208.9       211.7
fast, 2 mA         248.9       251.8
=================  ==========  ==========

Current limit (short bench, short_ma, supply current with vout shorted through 1 Ohm):

=========  ==============  ==============  =========================
Corner     Schematic (mA)  Extracted (mA)  Release peak, extracted
=========  ==============  ==============  =========================
typical    6.24            5.80            1.2017 V
slow       6.36            5.96            1.2005 V
fast       6.37            5.92            1.2019 V
=========  ==============  ==============  =========================

The extracted limit reads 6 to 7% lower. With parasitics "c" it reads 5.93 mA at typical, so most of the shift is there without the metal's resistance. A one-device deck at typical gave the 250-finger instance of the schematic exactly 250 times the current of one finger, so the split into fingers does not cause it either. During the short the supply current oscillates in every run, 2.9 to 3.6 mA peak to peak at 68 to 78 MHz on the schematic and 4.6 to 5.1 mA at 41 to 43 MHz extracted, so short_ma is the mean of an oscillation and moves with the extraction. The project row short_current (4 to 10 mA) read 4.65 mA at fast_rc_high on the schematic, and 7% less would leave 4.3 mA. The oscillation was repaired later (see The current limit's loop).

The pass_dropout row cannot be signed off yet. signoff holds a row only on extracted netlists, and it reports every run of this bench as a schematic run while gopal_bias, gopal_ea, gopal_comp, gopal_div and gopal_cout have no layout in this configuration, although gopal_pass is extracted in it. The run therefore ends SIGNOFF OPEN on signoff/pending's row gopal_pass:spec:pass_dropout.

The whole regulator takes gopal_pass with capacitance only in gopal.toml, so its rows keep CI within its time (signoff/pending, pass_wire_resistance); its wire resistance enters gopal_pass.toml's dropout row, which runs with rc and KLU. The gate pull-up was merged at l=0.25 after the layout was first drawn at l=0.18, and the lengths in the script follow it; the figures above are from the drawing at l=0.18.

Crossings of the protected design
---------------------------------

``make crossings`` ran the sixteen corners outside CI on the protected design with the pull-up at l=0.25 and every leaf but gopal_ea and gopal_div as a schematic (doc/crossings.rst). Two rows miss at one corner, ff at -40 C and 1.98 V: short_current at 10.38 mA (4 to 10) and event_peak at 1.3002 V (at most 1.30). Both have their worst CI case at other corners (9.41 mA at sf_cold_rc_low, 1.288 V at fast). Why this corner holds both was not analysed; it stays outside CI, which holds at most five corners, and the two misses are listed here and in the datasheet. Every other row is met at every corner; the least margins are gain_margin 6.49 dB at fs, -40 C, 1.98 V, res and cap high, and dropout 176 mV at sf, -40 C, res and cap high. The table was not rerun with every leaf drawn until later (see "Crossings with every leaf drawn").

Benches on extracted leaves
---------------------------

The first clean-clone CI with every leaf drawn stopped in ``make budget``: the regulation bench took the pass device's and the replica's currents by their instance names (xpass, xrep inside gopal_pass), which the extracted netlist does not carry, so every regulation row went unmeasured. The replica ratio and the adaptive share now come from bench/replica.sp, which the budget runs with every block as its schematic (``signoff sim signoff/gopal.toml replica --schematic``), and the regulation bench keeps its node figures, which it measures on the extracted leaves (``signoff sim signoff/gopal.toml regulation --corner typical --samples 0``: 0.329 mV at 50 uA).

Planted faults on drawn leaves
------------------------------

With gopal_bias and gopal_comp drawn, ``signoff run signoff/gopal.toml --only faults`` showed that the planted start-up and Miller faults no longer fail their rows: they patch only the schematic, and every row simulates the extracted netlists. Cause: the faults were written while those leaves were schematics. They stay in as listed misses in signoff/pending. A fault that changes the layout script and the schematic together was added for the drawn compensation (one Miller unit, caught by comp_phase_margin in the fresh-clone CI of 010792f). The start-up fault has no such replacement yet.

Both patches now make the same slip in the layout script and the schematic, with ``build = "make layout"``. The Miller fault draws and writes the capacitor as two rows of five 29.5 um units instead of two rows of two. LVS matches on the faulty copy (``signoff run signoff/gopal_comp.toml --only drc,lvs``), and ``signoff sim signoff/gopal.toml model --corner typical`` on it, every leaf extracted, gave model_psrr_10k 39.3 dB against its 45 dB, so the row fails. The start-up fault replaces the pull-up stack, in both, by a 7 um MIM unit from vin to the start-up node on a third channel above the stack's old place. LVS matches, and ``signoff sim signoff/gopal_bias.toml bias_startup --corner typical`` on the extracted reference gave 4.0 pA after en rose and no settle_us. That fault now lives in signoff/gopal_bias.toml and fails bias_startup, the reference's own start-up row, which runs the reference alone in seconds (``signoff run signoff/gopal_bias.toml --only faults`` caught it in 13 s), where startup_enable reran the whole regulator's start-up bench at five corners. The old rows of both misses left signoff/pending.

Rows of the leaf configurations shown to fail
---------------------------------------------

bias_startup failed on a copy without the start-up kick (bias block layout notes), and comp_phase_margin on one Miller unit drawn and written (compensation layout notes). cout_undershoot did not fail on the case tried: in a copy with the array cut to two rows (22 units, 40 pF, layout and schematic together), ``signoff sim signoff/gopal_cout.toml cout_step --corner typical`` on the extracted leaves gave 69.9 mV, below the 81.9 mV of the full 200 pF, with 87.3 mV of overshoot on the release. A smaller capacitor speeds the output pole here rather than deepening the dip, so this row does not guard the capacitor's size; no failing case for it has been shown. pass_dropout failed on a copy whose pass device had 83 fingers instead of 250 (w=498, junction areas scaled): ``signoff sim signoff/gopal_pass.toml pass_dropout --corner slow --schematic`` gave 1251 mV at -40 C and 1135 mV at 100 C against the row's 250 mV. The limit's own replica finger then reads a third of the device, so at 2 mA the limit already holds the gate, and vout stood at 0.37 V at 1.8 V of supply. The run was on the schematic, since each run with the pass device's wire resistance takes minutes a corner.

Two more capacitor sizes were tried on cout_undershoot, both on the schematic at fast (``signoff sim signoff/gopal_cout.toml cout_step --corner fast --schematic``): one unit left of the 110 (1.8 pF) gave 69.2 mV, and a fourfold array (440 units, 800 pF) 87.5 mV, against 92.1 mV extracted with the 200 pF. The undershoot of a 0.05 to 2 mA step is set by the amplifier, the Miller capacitor and the pass device's gate, and barely by the output capacitor, so no size of the array fails this row. It is listed in signoff/pending as a row not shown to fail.

A fourth try added about 4 nF to the array in a scratch copy of the schematic (one more cap_mim_m3_1 of 30 um with m=2200, the kind of load that the datasheet's operating conditions forbid): ``signoff sim signoff/gopal_cout.toml cout_step --corner fast --samples 0 --schematic`` gave 78.4 mV, with 34.1 mV of release dip. The row stays unfailed, and in signoff/pending.

The current limit's loop
------------------------

During a 1 Ohm short the current limit's own loop oscillated in every run (design review D6). The loop runs from the gate through the replica finger xlimrep and its cascode onto the limit node and xlimres, through the detector onto the pull node, and back to the gate through the pull-up, sixteen times its diode. short_ma was the mean of that oscillation. The short bench now also prints short_ripple_ma, the peak-to-peak supply current over the window of short_ma (150 to 200 us), and the project row short_ripple holds it to 0.5 mA at every corner. signoff took a figure a thousand times below its bar for one printed in the wrong unit and left the row unmeasured, so the bench lists it in as_printed. Before the repair, ``signoff sim signoff/gopal.toml short --corner typical`` on the extracted leaves gave short_ripple_ma 5.17 mA about a short_ma of 5.93 mA, and the row was missed.

The loop was measured in scratch decks under build/limit (not kept). Each is the short bench's deck at a corner with the supply, enable and short held by DC sources, the loop broken at the detector's gate by 1 GH from the limit node and 1 F from an AC source, and a copy of the detector left on the limit node as its load. At typical the loop had 63 dB at low frequency and 39 dB at 1 MHz, and it crossed at 125 MHz with the phase at -197 degrees on the schematic, and at 77 MHz and -206 degrees on the extracted leaves. Its parts, at typical:

- The replica gives a flat gain of 8 from the gate to the limit node (188 uS into 43 kOhm) up to about 50 MHz.
- The detector (47 uS at 2.8 uA) and the pull-up then return about 6 mA into the gate for each volt on it.
- With vout held at ground, the Miller capacitor's nulling resistor (6.7 kOhm) puts a zero near 3.4 MHz. Above it the gate is that resistor beside the pass device's gate capacitance, and no longer an integrator. The loop still had 20 to 30 dB there, so it crossed beyond the pull node's pole (50 to 80 MHz) and the limit node's.
- At DC the amplifier's adaptive tail gives the gate a negative resistance during the short, about -270 kOhm at typical, which the limit's gain overrides. The loop therefore starts at -180 degrees and must cross above that pole, so no node slower than the gate can be made dominant.

The DC gain holds the limit against the amplifier's full sink (22 uA at typical), which costs only 25 mV on the limit node. A loop that crossed inside the gate's own band, near 2 MHz, would need about 35 dB less gain, and the limit would then move by several mA. Only the gain above about 1 MHz was therefore cut.

First attempt, kept: a lag on the limit node, two 30 um MIM units (3.6 pF) in series with 4.9 kOhm of res_high_po (w=1.41 l=20) from the limit node to vss. Its pole lies near 0.9 MHz and its zero near 9 MHz, above which the limit node has 4.4 kOhm, a tenth of its resistance. The DC gain and the limit's DC value do not change. The scratch decks on the extracted leaves, with an ideal 3.64 pF and 4.9 kOhm, give:

===================  ===========  ============  ===========
Corner               Crossover    Phase margin  Gain margin
===================  ===========  ============  ===========
typical              18.1 MHz     66.4 deg      19.5 dB
slow                 22.9 MHz     54.5 deg      17.3 dB
fast                 18.9 MHz     62.3 deg      18.8 dB
fast_rc_high         11.3 MHz     49.3 deg      21.3 dB
sf_cold_rc_low       26.3 MHz     60.5 deg      17.3 dB
ff_cold_high_supply  34.8 MHz     65.7 deg      16.2 dB
===================  ===========  ============  ===========

One unit (1.8 pF) with the same resistor gave 35 to 53 degrees, and a capacitor from cbias to vout or vss, which holds the cascode's gate during the short, gave nothing. At fast_rc_high the phase falls to -186 degrees between 0.2 and 1.2 MHz, where the gain is 24 to 30 dB, so the loop there would have to lose 24 dB before that band mattered.

Figures of the short bench after the repair, extracted leaves (``signoff sim signoff/gopal.toml short --corner typical,slow,fast,fast_rc_high,sf_cold_rc_low`` and ``signoff sim bench/crossings.toml short --corner ff_cold_high_supply``):

===================  ========  ===============  ============
Corner               short_ma  short_ripple_ma  Release peak
===================  ========  ===============  ============
typical              6.60      0.011            1.2019 V
slow                 6.82      0.014            1.2006 V
fast                 6.66      0.007            1.2036 V
fast_rc_high         4.97      0.003            1.2018 V
sf_cold_rc_low       9.51      0.0002           1.2006 V
ff_cold_high_supply  11.18     0.019            1.2022 V
===================  ========  ===============  ============

Without the ringing, short_ma is the limit's DC value, which the scratch decks' operating points give as well (6.60 mA at typical against the old mean of 5.93 mA). sf_cold_rc_low keeps 0.49 mA below the 10 mA bar on the extracted leaves, but reads 10.002 mA on the schematic (``signoff sim signoff/gopal.toml short --corner sf_cold_rc_low --schematic``), where the row is missed. The extracted gopal_pass alone accounts for the difference: the scratch deck's operating point with the schematic leaves and the extracted gopal_pass gives 9.50 mA. At the instant of the short the supply current now peaks at 118 mA and stays above 20 mA for 35 ns, against 33 mA and 2 ns before (schematic, typical), because the limit node reaches its full voltage only with the lag's time constant of about 170 ns. It then settles in about 100 ns without ringing.

The two units and the resistor stand in the top row of the cell, so gopal_pass grew from 151.9 by 77.8 um to 214.6 by 78.4 um (16,821 um2). ``signoff run signoff/gopal_pass.toml --only drc,lvs`` found no DRC error in Magic or KLayout, and LVS matched (37 devices and 17 nets after merging).

Rows after the repair, each once at the worst CI corner of the last fresh-clone run, on the extracted leaves (``signoff sim signoff/gopal.toml BENCH --corner CORNER``):

===========  ============  ================================  ==============================
Bench        Corner        Row and figure                    Before (fresh-clone run)
===========  ============  ================================  ==============================
startup      fast          event_peak 1.2685 V               1.271 V
load_step    fast_rc_high  release_dip 19.32 mV              19.0 mV
load_step    fast_rc_high  undershoot 105.5 mV               106 mV
dropout      slow          dropout 120.8 mV (100 C)          121 mV
loop         fast          phase_margin 51.87 deg (50 uA)    51.9 deg
loop         fast          no_load_margin 38.27 deg          38.3 deg
psrr         fast_rc_high  psrr_10k 61.32 dB                 61.3 dB
quiescent    typical       quiescent 58.72 uA                58.7 uA
===========  ============  ================================  ==============================

At ff, -40 C and 1.98 V (res and cap low) the short now reads 11.18 mA, above the 10.38 mA mean of the ringing that ``make crossings`` saw before the leaves were drawn, so short_current stays missed at that corner outside CI. event_peak there reads 1.2970 V after the repair and 1.2987 V on the same extracted leaves before it (``signoff sim bench/crossings.toml startup --corner ff_cold_high_supply``, the second on a copy of the previous commit), so the 1.3002 V of that table came from the schematic leaves and the repair moved it by 1.7 mV.

The limit's spread over the corners was taken apart in the scratch decks' operating points (schematic):

===================  ========  ================  =============  =================  ======================
Corner               Limit     Limit node        Replica        Pass over replica  Replica drain-source
===================  ========  ================  =============  =================  ======================
typical              6.60 mA   0.639 V           14.90 uA       443                0.74 V
slow                 6.86 mA   0.690 V           14.75 uA       465                0.43 V
fast                 6.67 mA   0.594 V           15.32 uA       435                1.06 V
fast_rc_high         4.97 mA   0.567 V           10.96 uA       454                0.73 V
sf_cold_rc_low       10.00 mA  0.646 V           18.15 uA       551                0.38 V
ff_cold_high_supply  11.14 mA  0.687 V           18.99 uA       587                0.81 V
===================  ========  ================  =============  =================  ======================

Between ff_cold_high_supply and fast_rc_high the limit moves by 2.24 times. xlimres's corner gives 1.43 of that (36 to 52 kOhm at the limit node, against 3% and 4% for -40 and 100 C), the detector's threshold 1.21, and the replica's share of the pass current 1.29. The replica reads lowest at the cold corners, where its cascode, whose gate sits at ground during a short, leaves it 0.38 to 0.81 V against the 1.6 to 2.0 V across the pass device. A wider cascode (w=72 l=0.35) lowered every corner by 7 to 10% and left the ratio at 2.3. Raising xlimres by 12.8% brought ff_cold_high_supply to 10.19 mA, fast_rc_high to 4.44 mA and sf_cold_rc_low to 9.11 mA, but a load sweep of the regulation deck at fast_rc_high moved the point where the output leaves its 1% band from 2.49 to 2.19 mA, too close to the 2 mA full load. A threshold that tracks would have to take the resistor's corner out, which needs a reference current that does not follow it either. None was tried, and the corner stays in signoff/pending.

CI time
-------

The fresh-clone CI of 010792f took 58 minutes, against the 30 minutes that CI aims at. In a sign-off run of gopal.toml with other work on the machine, three benches held their whole transient to the print step, because ngspice caps its step at tstep when no maximum is given: off_state at 10 ns over 200 us (20,018 points, about 19 minutes at slow), load_step at 20 ns over 700 us (about 6 minutes at sf_cold_rc_low, and the model bench runs the same deck on the transistors) and enable_pulse at 10 ns over 300 us (16 minutes at typical). Each now gives its own maximum step (100, 50 and 50 ns). At typical, on the extracted leaves, the ramp peaks moved by less than 0.4 mV, the undershoot from 81.66 to 81.94 mV, the release dip from 12.34 to 12.59 mV, and the pulse dips by at most 0.22 mV (3.39 to 3.17 mV for 200 ns). The same cap was tried on three more and not kept: the start-up bench's dip peak fell from 1.2557 to 1.2506 V at 200 and 500 ns steps, too near a row with little margin at one crossing; the line step's fast overshoot fell from 144.3 to 140.3 mV at 50 and 100 ns; the regulation bench gained nothing, since about 3.6 of its 6.2 s a run go to reading the kit's models.

The current limit's loop no longer rings during the short, so the short bench no longer follows a 40 to 80 MHz oscillation for 100 us. The planted start-up fault moved to the reference's own configuration (see Planted faults on drawn leaves). The Makefile now runs gopal.toml on six cores while the six leaf configurations run one after another on the other two.

The fresh-clone CI of 71df1c2 (empty HOME, 8 cores) then took 22 minutes, within the 30, and every configuration ended SIGNOFF PASS. gopal.toml took 21 minutes: its rows 18, its one planted fault 3.5. Read from the run folders' file times, the start-up bench took 7.4 to 8.1 minutes at each of the five corners and set the rows' length; the regulation bench's 191 runs took 30 CPU-minutes in all, at most 17 s each; the model bench took 2.9 to 3.4 minutes a corner; every other bench took under 4 CPU-minutes in all. The start-up deck holds every supply and enable event of its rows in one transient, and its maximum step was left as it was for the reason above. The ci_time row left signoff/pending.

The current limit's spread
--------------------------

During a short cbias falls to vss, so xlimc's own gate-source voltage held limd 0.9 to 1.2 V above vss. The replica then had 0.4 to 1.1 V across it against the 1.6 to 2.0 V across the pass device. Both are l=0.18 pfets close to their threshold, where the drain voltage raises the current steeply, and more so when cold, so the replica's share of the pass current fell from 1/250 in regulation to 1/356 to 1/583 in the short. A cascode bypass, xlimbypass, now lets limd down to the limit node during a short. It is a low-threshold pfet (sky130_fd_pr__pfet_01v8_lvt, w=10 l=0.35) from limd to the limit node with its gate on vout, in xlimc's well. In regulation and dropout limd sits within about 0.1 V of vout, so its gate-source voltage is near zero and it is off. A standard pfet there would do no better than xlimc, whose gate is already at vss. With vout shorted it holds limd 30 to 140 mV above the limit node, the replica has 0.8 to 1.4 V, and its share lies between 1/319 and 1/426. The replica then reads closer to the pass device in a short, so xlimres was cut from 42.9 to 36.5 kOhm (three pieces of 24.75 um, at typical) to centre the short's range in the row.

The variants were compared in scratch decks (build/spread, not kept) that hold the short bench's netlist at DC and read the operating point, on the schematic leaves, with xlimres as before. The short current over the 21 corners of bench/crossings.toml:

=============================================================  ===========  =========================  ============  ===================  =====
Variant                                                        Lowest (mA)  Corner                     Highest (mA)  Corner               Ratio
=============================================================  ===========  =========================  ============  ===================  =====
cascode alone (as committed before)                            4.42         ss_hot_rc_high             11.14         ff_cold_high_supply  2.52
replica drain held at vout by an ideal source, current copied  2.70         fast_rc_high               5.08          ss_cold_rc_low       1.88
replica drain tied to the limit node, no cascode               3.72         sf_hot_low_supply_rc_high  7.99          ff_cold_high_supply  2.14
nfet bypass driven by an inverter on vout                      3.74         sf_hot_low_supply_rc_high  8.86          fs_cold_rc_low       2.37
lvt pfet bypass on vout, w=10 (kept)                           3.83         sf_hot_low_supply_rc_high  8.19          ff_cold_high_supply  2.14
lvt pfet bypass and an lvt detector                            3.00         sf_hot_low_supply_rc_high  6.41          ff_cold_high_supply  2.14
=============================================================  ===========  =========================  ============  ===================  =====

The ideal source shows the bound with the resistor and the detector as they are (1.88). Tying the drain to the limit node reaches the bypass's figure but would lose the dropout reading, since the replica would then sit in saturation while the pass device is in triode. The nfet bypass failed when cold at 1.62 V (ss and fs), where its source on the limit node leaves it about 0.9 V of gate drive and limd stayed at 1.0 to 1.1 V. The lvt bypass gave 2.14 at w=5, 10 and 20. An lvt detector lowered the limit node by about 0.11 V but its threshold moves as much in proportion, so the ratio stayed. The rest of the spread is xlimres (30 to 44 kOhm over the corners, from 277 to 370 Ohm/sq and a positive temperature coefficient) and the detector's threshold (0.55 to 0.71 V), and both lower the limit when hot. res_xhigh_po, whose model card gives its body tc1 = -2.5e-3/K, would offset that, but in ngspice its body is a resistor with an expression for r, and the simulated value did not move (43.17 kOhm at -40, 27 and 100 C), so the compensation could not be verified and was not used.

Short bench after the change, extracted leaves (``signoff sim signoff/gopal.toml short --corner typical,slow,fast,fast_rc_high,sf_cold_rc_low`` and ``signoff sim bench/crossings.toml short --corner CORNER`` for the 16 others):

===================  ===============  ==============  ===============  ============
Corner               short_ma before  short_ma        short_ripple_ma  Release peak
===================  ===============  ==============  ===============  ============
typical              6.60             6.26            0.007            1.2018 V
slow                 6.82             6.34            0.002            1.2006 V
fast                 6.66             6.46            0.006            1.2036 V
fast_rc_high         4.97             4.70            0.011            1.2018 V
sf_cold_rc_low       9.51             8.35            0.011            1.2006 V
ff_cold_high_supply  11.18            9.38            0.0004           1.2022 V
===================  ===============  ==============  ===============  ============

Over the 21 corners the short reads 4.24 (sf_hot_low_supply_rc_high) to 9.38 mA (ff_cold_high_supply), 2.21 times, with at most 0.028 mA of ripple (ss_cold_high_supply) and at most 1.2036 V after the release, so short_current is met at every corner of bench/crossings.toml. The extracted gopal_pass reads 5 to 6% lower than the schematic at the sf corners and 5 to 6% higher at the fs corners (both runs with pieces of 25.6 um), which widens the spread from 2.10 to 2.2. The cause was not traced. At the instant of the short the supply current now peaks at 57 mA and stays above 20 mA for 23 ns, against 118 mA and 35 ns before (``signoff sim signoff/gopal.toml short --corner typical --schematic``).

In regulation the bypass is off and the limit's onset rose with the lower resistance. The output leaves its 1% band at fast_rc_high from 2.92 mA on the extracted leaves and 2.93 mA on the schematic, against 2.50 mA before (scratch deck on the rig: 50 uA for 50 us, then a ramp to 5 mA over 1 ms, the band taken from the mean output over 40 to 50 us). In the same deck with pieces of 25.6 um, fast_rc_high was the lowest of the 21 corners (2.83 mA, next fs_hot_low_supply_rc_high at 2.94 mA), and the cold corners stayed in the band up to 5 mA.

The bypass is drawn in xlimc's well on limd as two fingers of 5 um with LVTN over its diffusion, and the xlimres pieces are 24.75 um. gopal_pass is 214.6 by 78.2 um (16,793 um2). ``signoff run signoff/gopal_pass.toml --only drc,lvs`` found no DRC error in Magic or KLayout, and LVS matched (44 devices and 6 ports, 38 devices and 17 nets after merging).

Rows after the change, each once at the worst CI corner, extracted leaves (``signoff sim signoff/gopal.toml BENCH --corner CORNER``), against the figures after the loop's repair:

=========  ============  ================================================  ================
Bench      Corner        Row and figure                                    Before
=========  ============  ================================================  ================
startup    fast          event_peak 1.2685 V                               1.2685 V
startup    fast          startup_supply 4.26 us, startup_enable 6.43 us
startup    slow          startup_supply 12.40 us, startup_enable 16.46 us
load_step  fast_rc_high  release_dip 20.10 mV                              19.32 mV
load_step  fast_rc_high  undershoot 105.53 mV                              105.5 mV
dropout    slow          dropout 117.05 mV (100 C), 116.38 mV (-40 C)      120.8 mV (100 C)
loop       fast          phase_margin 51.87 deg (50 uA)                    51.87 deg
loop       fast          no_load_margin 38.27 deg                          38.27 deg
psrr       fast_rc_high  psrr_10k 61.32 dB                                 61.32 dB
quiescent  typical       quiescent 58.72 uA                                58.72 uA
=========  ============  ================================================  ================

At ff_cold_high_supply the start-up bench gives event_peak 1.2970 V, as before (``signoff sim bench/crossings.toml startup --corner ff_cold_high_supply``), 3 mV inside the row. The release dip grew by 0.8 mV and the dropout at slow and 100 C fell by 3.8 mV. With short_current met at every corner of bench/crossings.toml, the row crossings_ff_cold_high_supply has left signoff/pending. doc/crossings.rst was not rerun then (see "Crossings with every leaf drawn").

Crossings with every leaf drawn
-------------------------------

``make crossings`` ran the sixteen corners outside CI on 71df1c2 with every leaf extracted (``bench/crossings.py --corners 4 --jobs 2``, 608 cases, 77 minutes on 8 cores with other runs beside it), and doc/crossings.rst is now that run. One row misses at one corner: event_peak 1.3036 V at ss_cold_high_supply (ss, 1.98 V, -40 C, res and cap high), against its 1.30 V, from the supply dip to 1.2 V with 1 us edges; the same dip with 200 ns edges peaks at 1.2897 V there, and ff_cold_high_supply gives 1.2970 V as before. On the schematic leaves of 60129d4 the table gave 1.2970 V at ss_cold_high_supply, so the drawn leaves, the limit loop's lag and the bypass together moved it by 6.6 mV; which of them does so was not traced. The dip peaks highest where the supply returns to 1.98 V and the devices are cold: the slope path must pull the gate up from its floor within the 1 us edge, and its nfets are slowest there. A stronger slope path would have to be weighed against release_dip, whose worst crossing is 24.2 mV at sf_hot_low_supply_rc_high against its 25 mV (design review P1). Three repairs were tried, in scratch copies, with a deck holding only the start-up bench's two dips (moved to 100 us, 21 s a run) at ss_cold_high_supply and the load step at sf_hot_low_supply_rc_high and fast_rc_high:

- xslopem doubled to w=16 (schematic): its idle current outran xpullc's, the dead band was lost, the pull-up held the gate and the output sat low (dip peak 1.151 V, undershoot 238 mV at ss_cold_high_supply), as the comment beside xpulld warns. Rejected.
- A second 30 um slope capacitor (xslc2): on the schematic the dip fell to 1.2703 V and the release dip stayed at 13.5 mV (14.2 before), and the loop's margins at fast and slow did not move (39.6 against 39.6 degrees at no load). Drawn (gopal_pass 19,319 um2, DRC and LVS clean in ``signoff run signoff/gopal_pass.toml``) and extracted, the dip fell to 1.2782 V and ff_cold_high_supply to 1.2892 V, but release_dip rose to 40.9 mV at sf_hot_low_supply_rc_high and 33.5 mV at fast_rc_high, against its 25 mV. The extra slope gain overcorrects on a load release once the pull node carries its drawn capacitance, which the schematic does not show. Rejected.
- The slope capacitor's plates swapped (met3 plate on vout, so its substrate capacitance leaves the slope node), one unit and two: 1.3027 V with one unit and release_dip 24.2 mV as before; with two units the same as the second try. The plate's substrate capacitance is not what slows the slope node. Rejected.

The slope path's gain sets both the dip's peak and the release's dip, and at these corners no gain meets both rows; a repair needs a second mechanism, such as a faster reset of the slope node after a release or a headroom sense that acts earlier at the high supply. The row crossings_ss_cold_high_supply in signoff/pending holds the figure of the design as it stands, 1.3036 V.

Every other row is met at every crossing. The least margins: off_state_ramp 95.6 mV at fs_hot_high_supply_rc_high (at most 100; 94 to 96 mV at all four hot fs corners, where the schematic leaves gave 69 mV), release_dip 24.2 mV at sf_hot_low_supply_rc_high (at most 25), inner_loop -0.41 at sf_cold_rc_high and 2 mA (within 0.5), undershoot 106.5 mV at fs_hot_high_supply_rc_high, gain_margin 7.21 dB at fs_cold_rc_high, 2 mA and 1.98 V (6.49 dB on the schematic leaves), phase_margin 51.4 degrees at sf_hot_high_supply_rc_low and 50 uA, and dropout 166 mV at sf, -40 C, res and cap high. short_current lies between 4.24 and 9.38 mA over the 21 corners. None of these corners runs in CI, which holds at most five.

Figures of the datasheet from the same fresh-clone run
------------------------------------------------------

The datasheet's characteristics, start-up peaks, model table and line and load figures were retaken from the fresh-clone CI of 71df1c2 and from ``signoff sim`` runs of the same revision for the benches that no row runs (enable_threshold, line_step, enable_pulse and quiescent at the other corners), with every leaf extracted, and ``make sweeps`` was rerun on it. Three figures moved far enough to change what the datasheet says:

- The rising enable threshold at slow is 0.614 V, so the 0.8 V en-high level leaves 0.19 V of margin there, not the 0.2 V that the datasheet claimed from the extracted core.
- A 200 ns low pulse on en no longer turns the output off at fast with every leaf extracted (a 3.8 mV dip), while the schematic leaves still give a 688 mV dip; a 50 ns pulse now dips the output by 3.3 to 4.8 mV, against 0.006 mV on the schematic. The extracted leaves' capacitance on the enable path is the likely cause; the node was not traced. The datasheet keeps the 50 ns bound.
- The dropout at slow and 100 C is 117 mV, down from the 133 mV that the datasheet gave after the protection's second attempt, and both ends now leave the band downward.

The model sweeps' generator named the rig's 200 pF and only gopal_ea and gopal_div as extracted; since gopal_cout moved into gopal_ldo both were wrong, and model/sweeps.py now says that the model holds cload and that every leaf is extracted.
