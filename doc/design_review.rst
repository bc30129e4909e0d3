Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and reported only faults they could show. The plan was then fixed. The table keeps each finding, the fix, and the test or run that covers it, with its result on this revision (``signoff run signoff/gopal.toml``, with gopal_ea and gopal_div extracted from their layout and the other leaves as schematics, unless another run is named).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by, and result now
   * - DR1
     - Supply rejection at 10 kHz and 2 mA is the loop gain alone, and the first loop crossed at 0.6 to 0.75 MHz, which gave 30 to 38 dB against 40 dB.
     - serious
     - A replica of 1/250 of the pass device feeds a load-dependent share into the amplifier's tail, so the crossover roughly doubles from light to full load.
     - psrr_10k at every corner: worst 62.5 dB (fast_rc_high). The loop bench prints ugf_hz beside the margin. At typical and 2 mA the crossover was 1.52 MHz on the previous revision, so the loop alone would give 20 log10(ugf/10 kHz) = 43.6 dB. The psrr bench measures 65.2 dB on this one, since the supply feed-forward added for R7 carries the rest.
   * - DR2
     - Phase margin at the fast corner and 50 uA fell to 36 to 46 degrees, since the crossover rises and the output pole falls there.
     - serious
     - Crossover sized at fast and light load, a 40 uA divider to raise the light-load pole, and a weak-inversion beta multiplier so the amplifier's gm follows 1/R.
     - phase_margin at 50 uA to 2 mA at every corner: worst 51.7 degrees (fast, 50 uA). ``make budget`` prints x and the output pole for each corner. Its estimate of x/p2 at fast and 50 uA is 1.27, above the plan's 0.75, while the loop bench measures 51.1 degrees there.
   * - DR3
     - At the slow corner the mirror's threshold at its drawn length left the diode-side pair device about 77 mV, and less with the adaptive tail.
     - moderate
     - Headroom budgeted at the mirror's drawn length, mirror at L of 2 um with its n-wells on its own sources.
     - pair_headroom (project row, slow, 50 uA and 2 mA): worst 322 mV, since the mirror is now l=1 (S1). The slow-corner supply sweep is the dropout bench, which holds vout within 1% down to about 1.32 V at -40 C.
   * - DR4
     - The first allocations of 8.0 and 4.0 mV at vout broke the 1.5 mV offset row.
     - moderate
     - Pair and mirror allocated together at 1.12 mV sigma.
     - tests/test_budget.py rejects the old allocation (passes). offset_sigma: 0.77 mV from 30 samples at typical, against 0.76 mV from the budget, which now includes the current returns (RR3).
   * - DR5
     - A dropout deck fed from the corner's supply could not sweep its own supply.
     - moderate
     - The dropout deck ramps vin to 1.8 V, settles at 2 mA and ramps down to 1.3 V over 500 us, and since S4 down to 1.0 V over 800 us.
     - dropout at slow, -40 and 100 C: 120 and 43 mV. The crossing is found in Python, with tests on synthetic curves in both directions and without the 1.8 V plateau (passes).
   * - DR6
     - A start-up fired only by the supply edge passed the first start-up bench, because an ideal load pulled the disabled output below ground and only a 10 us ramp was tried.
     - serious
     - An nfet_01v8 mirror load in every bench, settling printed only when the final value lies within 1.2 V plus or minus 18 mV, supply ramps of 10 us and 1 ms.
     - startup_supply 4.6 us and startup_enable 7.5 us (slow). The planted fault tests/faults/startup_on_supply_ramp.patch fails startup_enable (caught).
   * - DR7
     - At no load the output pole fell below the crossover, with 20 to 26 degrees of margin and a risk of ringing.
     - moderate
     - The 40 uA divider, and a ripple figure in the quiescent bench.
     - no_load_ripple (project row): 0 mV at typical. The project row no_load_margin (see R4) runs the loop bench at no load: 38.1 degrees at worst (fast).
   * - DR8
     - During start-up and in dropout the replica carried hundreds of microamps into the tail.
     - moderate
     - The adaptive share is limited by a series device biased from the tail reference, at about 3 to 4 times the fixed tail.
     - startup at every corner, with settling taken to the 1% band. The dropout bench prints the supply current at vin = 1.44 V: 2.09 mA at 2 mA load (slow, -40 C).
   * - DR9
     - The loop could not be broken at fb without a source inside the IP.
     - moderate
     - gopal_ldo has a sense port, tied to vout at the load in every other deck.
     - loop breaks between vout and sense by Tian's double injection, with zero-valued sources only, at every corner and load.

Second review
-------------

Two more cases were found by reading the plan after the first circuit existed. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by, and result now
   * - SR1
     - The start-up bench raised vin with en high and dropped en for only 30 us, so a start-up that acts only on the supply edge could pass while the normal use of the enable pin (vin up for milliseconds with en low, then en high) leaves the regulator off.
     - serious
     - The start-up bench gains a third event: vin ramps with en low from discharged nodes, and en rises 1.09 ms later. It failed on the first circuit, where the amplifier's cascode bias hung on the mirror and stayed off, so vout stayed at 0 V. The cascode bias now has its own line from the tail reference.
     - startup_late_enable (project row, every corner): 7.5 us at slow. The same event enters startup_enable.
   * - SR2
     - The 10 kHz rejection was sized cold, but the adaptive share's gm falls as 1/T while the fixed tail's stays, so the hot corner with res and cap high loses the margin.
     - moderate
     - A project corner fast_rc_high (ff, 1.62 V, 100 C, res and cap high). The first amplifier that met dropout gave 35.5 dB there. The adaptive copy was doubled, the Miller capacitor cut from 12 to 7 pF and the nulling resistor raised to 6.6 kOhm.
     - psrr_10k_hot (project row, slow and fast_rc_high at 100 C, now at least 43 dB): 62.5 dB at fast_rc_high, 62.4 dB at slow.

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms and run at the corners and at the crossings with decks outside sign-off. Every locked row held, and the findings below lie between the rows. Results now are from ``signoff run signoff/gopal.toml`` with gopal_ea and gopal_div extracted from their layout (capacitance only) and the other leaves as schematics, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by, and result now
   * - R1
     - With en low and no load at ff, 1.98 V and 100 C, vout sat at 0.68 V and the supply drew 25 uA, through the pass device's leakage into the divider.
     - serious
     - An nfet pull-down on vout driven from the inverted enable, and the pass device and its replica at l=0.18 instead of 0.15, which leaks 0.48 uA instead of 103 uA with the gate at vin. Dropout at slow and -40 C rose by about 15 mV.
     - The off_state bench at every corner and the project row off_state_vout (at most 50 mV): 0.08 mV and 0.54 uA at fast, 0.06 mV and 0.33 uA at fast_rc_high. Dropout 223 mV (slow, -40 C).
   * - R2
     - The replica's drain sat on the diode-connected isense node, so it ran at about 1/100 of the pass device, and the limiter in triode set the full-load tail.
     - moderate
     - A pfet cascode holds the replica's drain near vout. The copy is 1.5 times the replica, and the limiter is a series device that only acts near 12 uA. The budget takes N and the adaptive share from the regulation bench.
     - The regulation bench prints replica_ratio and adaptive_ua. ``make budget`` gives N of 212 to 269 and 10.1 to 11.4 uA at 2 mA over the three corners (schematic).
   * - R3
     - With en at 1.62 V and vin at 1.98 V, the gate-hold pfet leaked into the gate and vout fell 10.8 mV at fast and 2 mA.
     - moderate
     - gopal_bias and gopal_pass restore en to full swing on vin with two inverters, the first with a w=0.5 l=20 pfet to hold the crowbar current down.
     - The project row enable_level (within 1 mV at fast, 2 mA, en at 1.62 V): 0.0 mV.
   * - R4
     - The no-load ripple row read 0 mV with the Miller capacitor cut to w = l = 30 um, a loop of 8 degrees, because nothing excited the loop.
     - moderate
     - The loop bench runs at no load, judged by a project row.
     - no_load_margin (at least 30 degrees at every corner): 38.1 degrees at fast. With the capacitor cut, 8.4 degrees at typical and 19.5 at fast, and the row is missed (design notes, "Marginal loop at no load").
   * - R5
     - A dip of vin to 1.2 V for 10 us and a 1 us power-up lifted vout to 1.50 to 1.64 V, since the gate sits at its floor while the amplifier has no headroom.
     - moderate
     - Not fixed in the circuit. The start-up bench gains a 1 us ramp and the dip, and prints the peak of each event for the datasheet.
     - startup figures dip_peak_v 1.48 to 1.55 V and supply_peak_v 1.26 to 1.44 V over the four corners (``signoff sim signoff/gopal.toml startup --corner CORNER --samples 0``). No limit applies.
   * - R6
     - A step from no load to 2 mA undershot by 157 mV at fast_rc_high, more than from 50 uA.
     - moderate
     - None within the specified load range. The load-step bench prints the step from no load.
     - load_step figure no_load_undershoot_mv: 109 to 165 mV over the four corners, 165 mV at fast_rc_high (``signoff sim signoff/gopal.toml load_step --corner CORNER --samples 0``). No limit applies.
   * - R7
     - psrr_10k had 0.8 dB of margin at fast_rc_high and psrr_100k missed at 21.2 dB, and the gain margin at slow and 2 mA was only 9.3 dB.
     - moderate
     - After R2, a supply feed-forward in gopal_ea: a 7 pF MIM capacitor from vin through a common-gate lvt nfet into the gate node, with a diode clamp for recovery after a supply ramp. The copy was cut from twice to 1.5 times the replica for gain margin.
     - psrr_10k_margin and psrr_10k_hot (at least 43 dB at every corner): 62.5 dB at fast_rc_high, 62.4 dB at slow and 100 C. psrr_100k (stretch): 28.4 dB at fast_rc_high, met. gain_margin (at least 6 dB at every corner, load and supply end): 7.1 dB at slow, 2 mA and 1.98 V.

The crossings of the review were run again on this revision with ``make crossings``. No row missed at any of them. The table is in the design notes.

Review of the repairs
---------------------

The repairs to R1, R2, R3 and R7 changed the architecture (a replica cascode, a limiter in the sense path, a supply feed-forward and an enable restore), so they were reviewed again by a reviewer who had no part in them, with decks of the review's own on copies of the netlists. Results now are from the same sign-off run as above unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by, and result now
   * - RR1
     - A supply ramp with en low lifted the disabled output to 0.49 V (10 us), 0.67 V (1 us) and 1.27 V (100 ns) at fast, because the enable restore's weak first pfet could not lift enb while vin ramped, so the gate hold and the output pull-down were both off.
     - moderate
     - MIM capacitors of 7 um from enb to vin and from en_full to vss in gopal_bias and gopal_pass start the restore disabled.
     - off_state bench with ramps of 10 us, 1 us and 100 ns, and the project row off_state_ramp (at most 100 mV): 60 mV at fast_rc_high, with the larger power-on capacitor of S3. 1270 mV without the capacitors, where the row is missed (design notes).
   * - RR2
     - A supply step of 0.36 V with 100 ns edges overshoots by about 200 mV at 2 mA, since the feed-forward device can only give up its idle current of 0.24 to 0.6 uA on a rising edge.
     - minor
     - None in the circuit. The datasheet gives the step with 1 us edges and the fall with 100 ns edges.
     - line_step figure fast_line_undershoot_mv, 98 to 125 mV over the five corners (``signoff sim signoff/gopal.toml line_step --corner CORNER --samples 0`` on 71df1c2, extracted leaves). The bench's 20 ns time step does not resolve the 100 ns rise, so fast_line_overshoot_mv reads low and is not quoted. No limit applies.
   * - RR3
     - The budget left out the mismatch of the current sources that return current into the amplifier's signal nodes (xnb, xpb0 to xpb4, xffs), about 0.2 mV sigma at the input.
     - minor
     - A current-return term in the budget, one device at a time, gm_eff sigma_VT over the pair's gm, with the kit's mismatch coefficients and a 2.0 mV allocation.
     - ``make budget``: the term is 0.18 to 0.25 mV sigma at the input at 2 mA. The budget's offset sigma is 0.76 mV against 0.77 mV from the sign-off run's 30 samples at typical (design notes, "Current returns in the budget").
   * - RR4
     - The replica cascode's bias carries 0.38 uA at slow and -40 C, where cbias sits at 0.12 V, not the 2 uA that its comment gave, and the replica's drain sits 73 mV above to 181 mV below vout.
     - minor
     - The comments were corrected. The replica ratio stays within 212 to 269.
     - regulation bench, replica_ratio (``make budget``).
   * - RR5
     - A dip held at 0.9 V for 200 us gives a 1.49 V peak, inside the datasheet's range of dip peaks.
     - minor
     - None. R5's mechanism.
     - startup figure dip_peak_v.

Cases that held in the same review: a supply ramp with en already high from another domain (1.62 V), brown-outs to 0 V, 0.7 V and 0.9 V with en high and to 0.5 V with en low, en-low pulses of 100 ns to 5 us at 2 mA, the enable restore's current with en at 0.8 V (0.2 uA more than with en at vin, at fast), the feed-forward node's range on a dip (no junction conducts), 100 mV of supply ripple up to 1 MHz, and the feed-forward capacitor at plus and minus 20% (psrr_10k at least 52.0 dB).

Review of the signed-off design
-------------------------------

The design with gopal_ea and gopal_div drawn and every configuration signed off was run at the kit's skewed process corners and at supply and load events outside sign-off. The findings and their repairs are below. Results now are from ``signoff run signoff/gopal.toml`` in the fresh-clone ``.ci/run`` of 71df1c2 (five corners, every leaf extracted) and from ``make crossings`` (doc/crossings.rst, the other sixteen corners), unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by, and result now
   * - S1
     - psrr_10k 38.5 dB at sf, 1.62 V, -40 C, res and cap low, 2 mA (extracted core). The slow pfets and fast nfets left the diode-side pair device 189 mV across it, near its knee, so the offset moved with vin.
     - serious
     - The mirror is l=1 at the same 240 um2 (w=240), which lowers its VSG by about 50 mV at sf and -40 C, and xcd is 3 um, which holds the pair's drains within a few mV at full load. Trimming xcd alone was tried and rejected (design notes, "Pair headroom at the sf corner").
     - The corner sf_cold_rc_low (sf, 1.62 V, -40 C, res and cap low) runs in CI. psrr_10k and psrr_10k_margin there: 64.9 dB, and 61.3 dB at worst over the five corners (fast_rc_high). pair_vds_mv at that corner and 2 mA: 248 mV (schematic).
   * - S2
     - The adaptive tail's own loop (gate, replica, sense diode, copy, tail, pair, gate) had a DC gain above 1 at the same corner at 1.5 and 2 mA, so the loop bench saw a right-half-plane pole and measured nothing there.
     - serious
     - The headroom of S1. bench/inner_loop.sp measures the inner loop's gain by current injection at the sense diode with the outer loop open.
     - Project row inner_loop, within -0.5 and 0.5 at 0 to 2 mA and every corner: -0.13 to 0.22 over the five corners, the most at fast and 2 mA. 1.42 on the signed-off amplifier (extracted) and 0.59 with its copy halved, both missed (design notes). The loop bench measures at every load at sf_cold_rc_low: phase margin 56.8 degrees at 50 uA to 92.5 at 2 mA, gain margin 10.9 dB at 2 mA and 1.98 V.
   * - S3
     - The disabled output rose to 159 mV on a supply ramp at fs, 1.98 V, 100 C, res and cap low, against the project row's 100 mV.
     - moderate
     - The enable restore's power-on capacitor on en_full is 20 um (0.8 pF), so en_full stays low below about 0.6 V of supply, and the output pull-down is w=8.
     - off_state_ramp at the five corners: 33 to 78 mV, the most at fast_rc_high. At the four fs corners at 100 C: 94 to 96 mV with every leaf extracted (``make crossings`` on 71df1c2; 69 mV at fs_hot_high_supply_rc_low on the schematic leaves). 159 mV on the signed-off gopal_pass at fs, 1.98 V, 100 C (missed).
   * - S4
     - The dropout bench found no crossing at fs, 1.62 V, 100 C, res and cap high, since its sweep stopped at 1.3 V.
     - moderate
     - The sweep runs to 1.0 V at the same 1 mV/us.
     - dropout at slow, -40 and 100 C: 116 mV at -40 C and 117 mV at 100 C (43 mV at 100 C before the protection). The crossing is found at every corner of the crossings (doc/crossings.rst).
   * - S5
     - No current limit: a 1 Ohm short drew 117 to 317 mA, and its release lifted vout to 1.8 to 2.1 V. A supply dip to 1.2 V with 1 us edges gave peaks of 1.44 to 1.56 V, and a 1 ms ramp 1.38 V at sf.
     - serious
     - A first attempt (a limit gated by vout, a slope limit and a headroom clamp) met the three rows but broke others and was withdrawn (P1 to P4 below). The second attempt: a current limit from a cascoded replica finger, a proportional slope path with a dead band, and a headroom sense that closes the dead band near dropout, all pulling the gate up through one pfet (design notes "Protection, second attempt"). It costs dropout at 100 C (up to 135 mV), 3 to 4.4 uA of quiescent current and start-up time (18.1 us at slow).
     - bench/short.sp and the start-up bench's events, with the project rows short_current, short_release and event_peak, met at the five CI corners: 4.70 to 8.35 mA, at most 1.2036 V after release, and 1.202 to 1.268 V. The dip with 200 ns edges (fast_dip_peak_v) peaks at 1.20 to 1.25 V.
   * - S6
     - The model's enable threshold was typed (0.5 vdd), so with en at 0.8 V and 2 mA the model stayed off while the transistors gave 1.200 V, and its gate range and offset spread were typed or missing.
     - serious for the model
     - The model bench fits ven from the transistors' enable_threshold bench, the gate's floor and top from the amplifier's driven sweeps, the hold and pull-down conductances from gopal_pass disabled, and vos_sigma from 30 seeded mismatch runs of the amplifier's offset bench, and prints every parameter.
     - Project row model_enable_low (within 18 mV): -0.19 to -0.01 mV over the five corners. -1200 mV with ven typed as 0.5 vdd (missed, design notes).
   * - S7
     - The model read the undershoot 11.4% low at fast and psrr_10k 2.4 dB low, and the datasheet quoted the model's random-step undershoot as the worst case.
     - moderate
     - The pass device's gate-drain capacitance is taken from the gate side, the hold device's leakage and the bias current's rise with vin enter the supply path, and the amplifier's poles scale with its tail (design notes, "Model after the mirror change"). The datasheet quotes the transistors wherever they are worse.
     - model_undershoot_corners (at most 15% at slow and fast): 3.0 and 0.1% (2.8% at typical in the locked row). model_psrr_10k_error (within 3 dB at every corner): -0.24 to 0.20 dB over the five corners.
   * - S8
     - The 7 pF capacitors were single 59 um plates and the benches' 200 pF a 316 um plate, beyond the kit's 30 um unit, and the resistors were written as bars but drawn as pieces, 1.9% and 2.7% apart.
     - moderate
     - Capacitors as units of 29.5 and 30 um (gopal_cout holds the 200 pF), resistors written in their drawn pieces, gopal_ea redrawn.
     - ``signoff run signoff/gopal_ea.toml``: LVS match with four capacitor units and the resistor pieces, DRC clean. Extracted and schematic resistors agree exactly (design notes, "Amplifier layout"). The MIM overcount stays a 'tool:' row in signoff/pending, now naming the kit's Magic tech file.
   * - S9
     - Smaller findings: the supply rejection peaks near 11 to 15 MHz, the gain margin was 7.1 dB at ss, -40 C, 1.98 V, a 200 ns low pulse on en turns the output off at ff, and 100 ns load edges undershoot 147 to 253 mV.
     - minor
     - No circuit change. The gain margin row runs at both supply ends at every corner, and the datasheet states the peak, the margin and the enable's minimum pulse.
     - psrr bench figure psrr_peak_db: the least rejection above 1 MHz is -2.7 to -7.1 dB near 11 to 16 MHz over the five corners (the supply reaches vout amplified by up to 2.3 times, at slow). gain_margin (at least 6 dB): 7.23 dB at slow, 2 mA and 1.98 V, the least over every load, corner and supply end. enable_pulse bench with every leaf extracted (``signoff sim signoff/gopal.toml enable_pulse --corner CORNER --samples 0`` on 71df1c2, five corners): 50 and 200 ns low pulses dip vout by 2.7 to 4.8 mV, and 1 us turns it off. On the schematic leaves 200 ns still dips it by 688 mV at fast (``--schematic``); the datasheet keeps the 50 ns bound.

Review of the protection
------------------------

The protection tried for S5 changed the architecture, so it was reviewed by a reviewer who had no part in it, with decks of the review's own on the schematic at typical and at eight crossings, and it was run through ``signoff run signoff/gopal.toml``. The findings below led to its withdrawal. A second attempt (design notes, "Protection, second attempt") answers each; the last column gives its result from ``signoff sim`` at the five CI corners on the schematic of gopal_pass.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by, and result now
   * - P1
     - The slope limit overcorrected on a load release: from 2 mA to 50 uA with 1 us edges the output peaked at 1.272 V and then dipped to 1.183 V at typical, from 2 mA to no load to 1.154 V, and with 100 ns edges to 1.143 V after a peak of 1.311 V. Releasing a 300 Ohm partial short gave 1.376 V and then 0.984 V. The node pull fell to about 1.0 V, so the pull-up turned the pass device fully off, and pull was released only by a fraction of a microamp.
     - serious
     - Withdrawn with the protection. A later attempt should let the slope path act only with vout above its band, cap the pull-up's current and reset pull faster.
     - Row release_dip on the load step (the lowest output after the 2 mA release, at most 25 mV): 7.8 to 17.1 mV. The slope path now acts in proportion to the rise above a dead band and resets through its diode's idle current. It failed once at 68.7 mV with the slope capacitor four times larger and the pull-up 64 times its diode (one-off, design notes).
   * - P2
     - The headroom clamp set the dropout: 230 mV at slow and 100 C, against 42.7 mV with the clamp's output device removed, since its threshold of about 0.2 V when hot fell inside the dropout window.
     - moderate
     - Withdrawn with the protection. The clamp should act on the amplifier's own loss of headroom.
     - The second attempt has no clamp device; its headroom sense only closes the slope path's dead band, but it still holds vout 75 to 90 mV below vin in deep dropout. dropout at slow: 120 mV at -40 C, 133 mV at 100 C (43 mV without it), within the 250 mV bar but 13 mV above the earlier worst case; 121 to 135 mV at 100 C at the other corners.
   * - P3
     - A supply step from 1.62 to 1.98 V in 100 ns at 50 uA peaked at 1.363 V and then dipped to 1.074 V (typical), the same overcorrection as P1.
     - moderate
     - Withdrawn with the protection.
     - line_step bench, 100 ns step at 2 mA: overshoot 96 to 146 mV (192 to 200 mV without the protection, both low, since the bench's 20 ns time step does not resolve the edge), dip 98 to 124 mV, the same as without it. The 50 uA case was not rerun.
   * - P4
     - In the sign-off run the loop and inner-loop benches found a second DC operating point at typical and 1 mA, with vout at 0.94 V, after ngspice's gmin and source stepping failed, so phase_margin, gain_margin and inner_loop were not measured there. Start-up after enable slowed to 38.7 us at slow.
     - serious
     - Withdrawn with the protection.
     - phase_margin, gain_margin and inner_loop at every load and corner: measured and met with the second attempt (51.9 degrees, 7.04 dB, -0.09 to 0.24); the limit has no gating by vout. Start-up after enable: 18.1 us at slow, 9.8 us at typical (7.6 and 4.6 us without the protection).

Cases that held in the review: a 1 Ohm short at 50 uA at typical and eight crossings (4.73 to 8.95 mA, every release within 1.2005 V), a short applied at 2 mA (6.25 mA, an 11 ns spike to 21.6 mA), partial shorts of 100 to 10 Ohm (4.9 to 6.1 mA, no latch), load steps up from 0 and 50 uA with 1 us and 100 ns edges (no false trigger of the limit), a supply step at 2 mA in 1 us, en pulses of 200 and 500 ns and a 1 MHz toggle at 2 mA, and a 100 ns supply ramp with en on vin.

Findings of the drawing
-----------------------

Drawing gopal_bias, gopal_comp, gopal_pass and gopal_cout found the following. Each was met in the work itself, not in a review by another engineer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by, and result now
   * - D1
     - signoff judges a leaf's row only when every cell of its bench is drawn, so gopal_comp.toml's phase-margin row stayed open with the other leaves as schematics, as the plan's table reads.
     - minor
     - Each leaf's configuration lists every leaf with its layout once drawn.
     - comp_phase_margin, pass_dropout and cout_undershoot in their configurations, with every leaf extracted (design notes, "Leaf configurations").
   * - D2
     - With a full met4 sheet on each MIM unit, Magic counted 8.87 pF of met4 over the met3 plate beside gopal_cout's 110 units (4.4% of 200 pF) and 305 fF beside the Miller capacitor.
     - moderate
     - The tops are joined by met4 bars: 2.79 pF and 68.7 fF.
     - The 'tool:' row extraction_mim_overcount in signoff/pending.
   * - D3
     - The rc extraction of gopal_pass holds 10,764 resistors, most in its n-well and on vin, and a whole-regulator run took over 16 minutes a bench and corner.
     - moderate
     - gopal.toml extracts gopal_pass with capacitance only; its dropout row in gopal_pass.toml runs with rc and KLU.
     - The 'tool:' row pass_wire_resistance in signoff/pending.
   * - D4
     - The planted start-up and Miller faults patch the schematic only. With their leaves drawn the rows simulate the extracted netlists, so neither row fails any more.
     - moderate
     - Both patches now make their slip in the layout script and the schematic together, built by ``make layout``. The start-up fault moved to gopal_bias.toml, where bias_startup catches it on the reference alone. A third fault for the drawn compensation (one Miller unit) is caught by comp_phase_margin in gopal_comp.toml.
     - model_psrr_10k 39.3 dB under the Miller fault (model bench at typical, every leaf extracted); bias_startup unmeasured under the start-up fault, the reference never starting (design notes, "Planted faults on drawn leaves").
   * - D5
     - Outside CI, at ff, -40 C and 1.98 V, a 1 Ohm short draws 10.38 mA and the dip peaks at 1.3002 V, just outside short_current and event_peak (``make crossings``).
     - minor
     - The short's figure was the mean of the limit loop's ringing (D6). Once the loop was compensated it read 11.18 mA there. A low-threshold bypass on vout lets the limit's replica down to the limit node during a short, so it reads the pass current at nearly the pass device's drain voltage, and xlimres is 36.5 kOhm (design notes, "The current limit's spread"). The dip peak reads 1.2970 V there on the extracted leaves.
     - ``signoff sim bench/crossings.toml short`` at all 21 corners of the crossings configuration, extracted: 4.24 to 9.38 mA (9.38 mA at ff, -40 C, 1.98 V). ``make crossings`` on 71df1c2, every leaf extracted: short_current met at all sixteen corners outside CI; event_peak 1.2970 V at ff, -40 C, 1.98 V, but missed at another corner (D7).
   * - D7
     - With every leaf extracted, ``make crossings`` on 71df1c2 gives event_peak 1.3036 V at ss, 1.98 V, -40 C, res and cap high, from the supply dip to 1.2 V with 1 us edges (1.2970 V there on the schematic leaves). The same run puts off_state_ramp at 94 to 96 mV at the hot fs corners (100 mV bar) and release_dip at 24.2 mV at sf_hot_low_supply_rc_high (25 mV bar).
     - minor
     - None kept. The slope path acts too late on a 0.78 V supply return with cold, slow nfets. Three repairs were tried and rejected: a wider slope mirror lost the dead band, a second slope capacitor met the dip (1.278 V) but raised release_dip to 40.9 mV, and swapped plates moved the dip by 1 mV (design notes).
     - The row crossings_ss_cold_high_supply in signoff/pending, with its figure (design notes, "Crossings with every leaf drawn"). Outside CI, which holds at most five corners.

A further finding came from the pass device's extracted runs. D6: during a 1 Ohm short the current limit's loop oscillates in every run, 2.9 to 3.6 mA peak to peak at 68 to 78 MHz on the schematic and 4.6 to 5.1 mA at 41 to 43 MHz with gopal_pass extracted, so short_ma is the mean of an oscillation (design notes, "Pass device layout"). It was moderate: the limit held the mean current, but the loop of the detector, the pull-up and the gate had no compensation of its own. The short bench now prints the peak-to-peak supply current, and the project row short_ripple holds it to 0.5 mA (5.17 mA at typical, extracted, before the repair). A lag on the limit node, 3.6 pF of MIM in series with 4.9 kOhm, cuts the loop's gain above about 1 MHz to a tenth and leaves its DC gain. The loop then crosses at 11 to 35 MHz with 49 to 66 degrees, and short_ripple_ma is at most 0.019 mA at the five CI corners and at ff, -40 C and 1.98 V (design notes, "The current limit's loop").
