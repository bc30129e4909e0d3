Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and reported only faults they could show. The plan was then fixed. The table keeps each finding, the fix, and the test or run that covers it, with its result on the schematic netlists of this revision (``signoff run signoff/gopal.toml`` unless another run is named).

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
     - psrr_10k at every corner: worst 40.8 dB (fast_rc_high). The loop bench prints ugf_hz beside the margin. At typical 2 mA the crossover is 1.68 MHz, so 20 log10(ugf/10 kHz) is 44.5 dB against 43.7 dB measured, within 1 dB.
   * - DR2
     - Phase margin at the fast corner and 50 uA fell to 36 to 46 degrees, since the crossover rises and the output pole falls there.
     - serious
     - Crossover sized at fast and light load, a 40 uA divider to raise the light-load pole, and a weak-inversion beta multiplier so the amplifier's gm follows 1/R.
     - phase_margin at 50 uA to 2 mA at every corner: worst 53 degrees (fast, 50 uA). ``make budget`` prints x and the output pole for each corner. Its estimate of x/p2 at fast and 50 uA is 1.32, above the plan's 0.75, while the loop bench measures 53 degrees there.
   * - DR3
     - At the slow corner the mirror's threshold at its drawn length left the diode-side pair device about 77 mV, and less with the adaptive tail.
     - moderate
     - Headroom budgeted at the mirror's drawn length, mirror at L of 2 um with its n-wells on its own sources.
     - pair_headroom (project row, slow, 50 uA and 2 mA): worst 234 mV. The slow-corner supply sweep is the dropout bench, which holds vout within 1% down to 1.40 V at -40 C.
   * - DR4
     - The first allocations of 8.0 and 4.0 mV at vout broke the 1.5 mV offset row.
     - moderate
     - Pair and mirror allocated together at 1.12 mV sigma.
     - tests/test_budget.py rejects the old allocation (passes). offset_sigma: 0.77 mV from 30 samples at typical, against 0.74 mV from the budget.
   * - DR5
     - A dropout deck fed from the corner's supply could not sweep its own supply.
     - moderate
     - The dropout deck ramps vin to 1.8 V, settles at 2 mA and ramps down to 1.3 V over 500 us.
     - dropout at slow, -40 and 100 C: 193 and 107 mV. The crossing is found in Python, with tests on synthetic curves in both directions and without the 1.8 V plateau (passes).
   * - DR6
     - A start-up fired only by the supply edge passed the first start-up bench, because an ideal load pulled the disabled output below ground and only a 10 us ramp was tried.
     - serious
     - An nfet_01v8 mirror load in every bench, settling printed only when the final value lies within 1.2 V plus or minus 18 mV, supply ramps of 10 us and 1 ms.
     - startup_supply 2.4 us and startup_enable 6.7 us (slow). The planted fault tests/faults/startup_on_supply_ramp.patch fails startup_enable (caught).
   * - DR7
     - At no load the output pole fell below the crossover, with 20 to 26 degrees of margin and a risk of ringing.
     - moderate
     - The 40 uA divider, and a ripple figure in the quiescent bench.
     - no_load_ripple (project row): 0 mV at typical. The loop bench at no load, run outside CI with ``signoff sim signoff/gopal.toml loop --at iload=0``, gives 40 degrees at typical, 44 at fast and 44 at slow. No row asks for a margin there.
   * - DR8
     - During start-up and in dropout the replica carried hundreds of microamps into the tail.
     - moderate
     - The adaptive share is limited by a series device biased from the tail reference, at about 3 to 4 times the fixed tail.
     - startup at every corner, with settling taken to the 1% band. The dropout bench prints the supply current at vin = 1.44 V: 2.11 mA at 2 mA load (slow, -40 C).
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
     - startup_late_enable (project row, every corner): 6.7 us at slow. The same event enters startup_enable.
   * - SR2
     - The 10 kHz rejection was sized cold, but the adaptive share's gm falls as 1/T while the fixed tail's stays, so the hot corner with res and cap high loses the margin.
     - moderate
     - A project corner fast_rc_high (ff, 1.62 V, 100 C, res and cap high). The first amplifier that met dropout gave 35.5 dB there. The adaptive copy was doubled, the Miller capacitor cut from 12 to 7 pF and the nulling resistor raised to 6.6 kOhm.
     - psrr_10k_hot (project row, slow and fast_rc_high at 100 C): 40.8 dB at fast_rc_high, 41.3 dB at slow.
