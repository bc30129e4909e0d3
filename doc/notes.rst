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

Amplifier layout
----------------

gopal_ea is drawn by ``gopal_ea()`` in layout/gopal_core.py in four rows, each in its own tap ring, with met2 channels between them. The bottom row holds the fixed tail, the ibias diode and the pbias sink, with the adaptive tail beside them. The second holds the pair, the output cascode and xcd. The third holds the three pbias sources and the mirror, each side of the mirror in its own well tied to its own source. The top row holds the source resistors. The matching order is written in the script beside each row: the pair is common-centroid with a dummy at each end (dummy xinp xinn xinn xinp dummy), the mirror is xmd xmo xmd, and the source resistors are interdigitated in pieces of equal length with a dummy bar at each end.

The first draw passed DRC in Magic and KLayout and matched in LVS on its first ``signoff run signoff/gopal_ea.toml``, so no DRC rule or LVS mismatch had to be mended. Its area was 18,600 um2, of which nearly half was empty beside the bias resistors, which stood in two pieces of 62.5 um. They are now four pieces of 31.25 um, no taller than the mirror's, and the area is 14,948 um2. Every added joint carries one more contact head, 0.9% of xrb0, alike on xrb0, xrb1 and xrb2.

That change moved the locked row's 30-sample sigma from 0.61 to 0.80 mV. The cause is the sample draw, not the layout. The extracted netlist gives each resistor piece and finger its own draw, so a change in the device list hands the same seeds to other devices. With 100 samples at typical (``signoff sim signoff/gopal_ea.toml ea_offset --corner typical --samples 100 -j 3``), the sigma is 0.72 mV with two pieces, 0.71 mV with four and 0.75 mV on the schematic. A 30-sample sigma has a spread of about 13%, so the locked row can read anywhere from about 0.55 to 0.9 mV for the same design.

The locked row ea_offset_sigma samples at typical only. signoff/gopal_ea.toml adds ea_offset_extremes, the same bar with 30 samples at slow and fast. Figures from ``signoff run signoff/gopal_ea.toml -j 3`` on the extracted layout:

========  ===========  ===========
Corner    Mean (mV)    Sigma (mV)
========  ===========  ===========
typical   0.65         0.80
slow      0.57         0.78
fast      0.91         0.82
========  ===========  ===========

The mean is the amplifier's systematic offset with the regulator's loads. It is 0.39 mV on the schematic and 0.49 mV on the extracted layout, in the 100-sample runs at typical. Extraction gives 636 fF of wiring, against the 210 fF of wire loads that the schematic carried before it was drawn. With the extracted amplifier in the whole regulator, the loop bench's no-load margin at fast falls from 37.0 to 35.9 degrees, and the 50 uA margin from 50.7 to 49.4 degrees (``signoff sim`` of the loop bench at slow and fast on a copy of signoff/gopal.toml that gives gopal_ea its layout key).
