Gopal low-dropout regulator
===========================

Gopal is a capless low-dropout regulator for SKY130. It turns a 1.62 to 1.98 V supply into 1.2 V for loads of 0.05 to 2 mA from -40 to 100 C, within 18 mV untrimmed, with 200 pF of on-chip MIM capacitance as its only output capacitor. It draws 59 uA at no load (typical) and nothing but leakage with en low. A current limit holds a shorted output to 4.2 to 9.4 mA over every corner run, and a slope path on the pass device's gate keeps the output within 1.3 V when a supply dip or a short ends at the five sign-off corners (1.304 V after a dip at one of the sixteen other corners).

A single-stage error amplifier with an nfet_01v8_lvt pair and a degenerated, cascoded load drives the gate of a 1.5 mm PMOS pass device directly. A Miller capacitor with a nulling resistor sets the dominant pole at the gate. A replica of 1/250 of the pass device adds a load-dependent share to the amplifier's tail, so the loop is fast at full load and stable at light load, and a 7 pF capacitor from the supply drives the gate through a common-gate device, so the gate follows the supply above the loop's bandwidth. The feedback divider is three equal res_high_po units, with fb at two thirds of sense.

::

    vin ───────┬─────────────┬────────────────────┬─────────────┐
          ┌────┴─────┐  ┌────┴─────┐  gate  ┌─────┴─────┐       │
    en ─┬►│gopal_bias├─►│ gopal_ea ├───┬───►│gopal_pass ├───────┼──► vout ─┐
        │ └──────────┘  └─┬──┬──▲──┘   │    └──┬──▲─────┘       │          │ tied at
        │           ibias │  │  │isense│       │  │ en          │          │ the load
        └─────────────────┼──┼──┼──────┼───────┼──┘             │          │
    vref ─────────────────┘  │  └──────┼───────┘                │          │
                             │         │   ┌───────────┐        │          │
                             │         └───┤gopal_comp ├────────┘          │
                             │ fb          └───────────┘                   │
                             └─────────────── gopal_div ◄────── sense ◄────┘

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vin
     - supply
     - 1.62 to 1.98 V supply, also the source of the pass device
   * - vss
     - supply
     - ground
   * - en
     - input
     - enable, active high, a gate input with no static current
   * - vref
     - input
     - 0.8 V reference, through up to 10 kOhm of source resistance
   * - vout
     - output
     - 1.2 V output, with the 200 pF output capacitor (gopal_cout) inside the IP
   * - sense
     - input
     - feedback sense, tied to vout at the load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - Supply voltage vin
     - 1.62
     - 1.98
     - V
   * - Temperature
     - -40
     - 100
     - C
   * - Load current
     - 0.05
     - 2
     - mA
   * - Load capacitance at vout beyond the internal 200 pF
     -
     - 0
     - pF
   * - Reference vref, source resistance up to 10 kOhm
     - 0.8
     - 0.8
     - V
   * - en high
     - 0.8
     - vin
     - V
   * - en low
     - 0
     - 0.2
     - V

The enable input turns the output on when it rises through 0.48 to 0.61 V and off when it falls through 0.44 to 0.61 V over the five corners, the highest at slow (enable_threshold bench, ``signoff sim signoff/gopal.toml enable_threshold --corner CORNER --samples 0`` on 71df1c2, extracted leaves, no mismatch). The levels above leave 0.19 V of margin to the rising threshold at slow and at least 0.24 V elsewhere; the thresholds were run without mismatch. en may come from another 1.8 V domain: with en at 1.62 V and vin at 1.98 V the output moves by less than 0.1 mV (row enable_level), since en is restored to full swing on vin inside the IP.

Electrical characteristics
--------------------------

Over the operating conditions unless stated. "Corners" are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high), fast (ff, 1.98 V, 100 C, res and cap low), fast_rc_high (ff, 1.62 V, 100 C, res and cap high) and sf_cold_rc_low (sf, 1.62 V, -40 C, res and cap low). The other skewed corners and crossings are run by ``make crossings`` into doc/crossings.rst. Every figure comes from ``signoff run signoff/gopal.toml`` in the fresh-clone ``.ci/run`` of commit 71df1c2, with every leaf extracted from its layout (capacitance only, "extracted leaves") and gopal_ldo's wiring estimated, unless the source column names another run. Min and max are over the corners, and over 30 mismatch samples where the row says so.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 28

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Conditions and source
   * - Output error against 1.2 V, no mismatch
     - -0.17
     - 0.33
     - 0.48
     - mV
     - 50 uA and 2 mA, five corners
   * - Output error with mismatch, 3 sigma about the mean
     - -3.72
     -
     - 4.47
     - mV
     - 30 samples, 50 uA and 2 mA, typical, slow and fast
   * - Amplifier input offset, sigma
     -
     - 0.65
     -
     - mV
     - 30 samples, typical, 2 mA; 0.70 to 0.77 mV for the amplifier alone at three corners (signoff/gopal_ea.toml)
   * - Dropout at 2 mA, output 1% low
     -
     - 116
     - 117
     - mV
     - slow, -40 C and 100 C; 118 mV at -40 C with gopal_pass's wire resistance (signoff/gopal_pass.toml)
   * - Quiescent current, no load
     - 48.6
     - 58.7
     - 72.1
     - uA
     - five corners (the row at typical; the others from ``signoff sim signoff/gopal.toml quiescent --corner CORNER --samples 0``, extracted leaves), slow the least and fast the most
   * - Supply current, en low, no load
     -
     - 0.003
     - 0.55
     - uA
     - off_state bench at each corner, fast the highest
   * - Output, en low, no load
     -
     - 0.0001
     - 0.045
     - mV
     - off_state bench at each corner
   * - Phase margin, 50 uA to 2 mA
     - 51.9
     -
     -
     - deg
     - five corners, fast at 50 uA the least
   * - Phase margin, no load
     - 38.3
     - 39.9
     -
     - deg
     - five corners, fast the least
   * - Gain margin, no load to 2 mA
     - 7.2
     -
     -
     - dB
     - five corners at 1.62 and 1.98 V, slow at 2 mA and 1.98 V the least
   * - Supply rejection at 10 kHz, 2 mA
     - 61.3
     - 64.6
     -
     - dB
     - five corners, fast_rc_high the least, and 61.7 dB at slow and 100 C
   * - Supply rejection at 100 kHz, 2 mA
     - 28.2
     - 31.6
     -
     - dB
     - five corners, fast_rc_high the least
   * - Undershoot, 50 uA to 2 mA in 1 us
     -
     - 82
     - 106
     - mV
     - five corners, fast_rc_high the most
   * - Output noise, 10 Hz to 1 MHz
     -
     - 65
     - 78
     - uVrms
     - 50 uA, five corners (48 uVrms typical at 2 mA)
   * - Start-up after a supply ramp, to 1%
     -
     - 7.8
     - 12.4
     - us
     - ramps of 10 us and 1 ms with en high, five corners
   * - Start-up after enable, to 1%
     -
     - 10.1
     - 16.5
     - us
     - en rising 30 us and 1.09 ms after the supply, five corners

Line and load regulation
------------------------

The long ramps are run on the behavioural model, fitted to the transistors at typical, slow and fast (``make sweeps`` on 71df1c2, every leaf extracted, doc/sweeps.rst). Over vin from 1.62 to 1.98 V the output moves by -0.02 to -0.26 mV/V at 2 mA and by -0.04 to -0.44 mV/V at 50 uA, the most at typical and the least at slow in both, and from 50 uA to 2 mA it moves by -0.08 to -0.25 mV/mA, the most at fast. These are the model's figures, and the transistors do not bear them out. The transistors' dc line regulation is larger at 50 uA at typical, slow and fast, and at 2 mA at slow and fast, and their load regulation is larger at slow and fast (dc operating points at 1.62 and 1.98 V and at 50 uA and 2 mA in a scratch deck, extracted leaves), so the model's line and load figures are not to be designed against. The transistors' regulation bench gives -0.172 mV/mA at typical against the model's -0.165 mV/mA. Over a millisecond of random load steps between 50 uA and 2 mA with 1 us edges, the model's worst undershoot is 68.5 to 90.3 mV, at the first step from 50 uA, and its worst overshoot 30 to 38 mV (``make sweeps``). The refitted model is within 3.0% of the transistors on that step and reads 3.2 to 7.2% high on the step back, and the transistors' step is the figure to design against: 58.3 to 105.5 mV of undershoot from 50 uA to 2 mA and 53.3 to 92.8 mV of overshoot on the step back over the five corners, the most at fast_rc_high (load_step bench in the sign-off run of 71df1c2, extracted leaves). The random steps were not run on the transistors.

Line step
---------

A supply step from 1.62 to 1.98 V in 1 us at 2 mA lifts the output by 24.3 to 43.3 mV over the five corners (33.2 mV at typical, the most at fast_rc_high), and the step back down lowers it by 16.7 to 24.7 mV (line_step bench, ``signoff sim signoff/gopal.toml line_step --corner CORNER --samples 0`` on 71df1c2, extracted leaves). On a rising edge the supply feed-forward saturates at its idle current, and the output then sits about 6 mV low for 5 us while it recovers. With 100 ns edges the slope path takes the rise. The line_step bench reads 130 to 155 mV there, but its 20 ns time step does not resolve the edge and the rise is larger, so no figure is given for it. The step back lowers the output by 98 to 125 mV.

Start-up
--------

The output settles within 1% of its final value 4.3 to 12.4 us after a supply ramp and 6.4 to 16.5 us after an enable edge, the longest at slow: the slope path holds the output's rise to a fraction of a volt a microsecond, which is also what keeps the peaks below. The start-up bench prints the peak output of each event (start-up bench in the sign-off run of 71df1c2, extracted leaves):

.. list-table::
   :header-rows: 1

   * - Event
     - typical
     - slow
     - fast
     - fast_rc_high
     - sf_cold_rc_low
   * - Peak over supply ramps of 10 us with en high, and of 1 us and 1 ms with en on vin at 1 mA
     - 1.20 V
     - 1.21 V
     - 1.20 V
     - 1.20 V
     - 1.26 V
   * - Peak after an enable 30 us or 1.09 ms after the supply
     - 1.20 V
     - 1.20 V
     - 1.20 V
     - 1.20 V
     - 1.21 V
   * - Peak after the supply dips to 1.2 V for 10 us with 1 us edges
     - 1.25 V
     - 1.24 V
     - 1.27 V
     - 1.20 V
     - 1.24 V
   * - The same dip with 200 ns edges
     - 1.23 V
     - 1.24 V
     - 1.23 V
     - 1.20 V
     - 1.25 V

The project's row event_peak (at most 1.30 V over the first three events) is met at the five corners, and missed at ss, -40 C and 1.98 V with res and cap high, outside sign-off (1.304 V after the 1 us-edge dip, ``make crossings``). During the dip itself the headroom sense holds the output 75 to 90 mV below vin at 50 uA, so a supply at 1.2 V gives about 1.12 V.

Protection
----------

gopal_pass holds three protection paths that pull the pass device's gate towards vin through one pfet, biased from a line that is off with en low:

- a current limit from a replica finger of the pass device. With the output shorted to vss through 1 Ohm at 50 uA the supply carries 4.70 mA (fast_rc_high) to 8.35 mA (sf_cold_rc_low) with at most 0.011 mA of ripple, and when the short is released the output returns to at most 1.2036 V (short bench, ``signoff sim signoff/gopal.toml short --corner CORNER``, extracted leaves). Over the 21 corners of bench/crossings.toml it carries 4.24 to 9.38 mA. At the instant of a short the supply current peaks at 57 mA and stays above 20 mA for 23 ns before the limit takes hold (schematic, typical). In regulation the limit begins at a lower current than in a short, from 2.9 mA at ff, 1.62 V and 100 C (a load ramp in a scratch deck), so loads above 2.9 mA are not supported at that corner;
- a slope path that pulls the gate up in proportion to a rise of the output faster than about 0.04 to 0.11 V/us, which holds the output on the release of a short, the return of a dipped supply and a load release (the lowest output after a 2 mA release is 6.4 to 20.1 mV below its settled value over the five corners, row release_dip);
- a headroom sense that closes the slope path's dead band as the output comes within about 0.1 V of vin, so the path acts on the first millivolts of the supply's return. It also holds the output 75 to 90 mV below vin in deep dropout, which sets the dropout at 100 C.

Without these paths a 1 Ohm short drew 115 to 306 mA, its release lifted the output to 1.62 to 1.98 V, and the start-up bench's events, the dip of vin to 1.2 V among them, peaked at 1.47 to 1.55 V (``signoff sim`` of the short and startup benches at seven corners on the design before the protection, gopal_ea and gopal_div extracted, the other leaves as schematics; design notes, "Current limit and supply events"). The Verilog-A model carries none of them.

The enable input has no filter. With every leaf extracted, a low pulse of 50 or 200 ns on en at 2 mA moves the output by 2.7 to 4.8 mV and does not turn it off, and a pulse of 1 us turns it off (a dip of 729 mV at slow and the whole 1.2 V at the other four corners) (enable_pulse bench, ``signoff sim signoff/gopal.toml enable_pulse --corner CORNER --samples 0`` on 71df1c2, five corners). On the schematic leaves a 200 ns pulse at fast dips the output by 688 mV and a 50 ns pulse by 0.006 mV (the same bench with ``--schematic``), so the extracted leaves' own capacitance slows the enable path and couples the pulse's edges into the output; which node does so was not traced, and gopal_ldo's wiring between the blocks is still estimated. en must therefore be held free of low glitches longer than 50 ns while the output is needed.

Above the loop's bandwidth the supply reaches the output through the pass device and the feed-forward. At 2 mA the rejection is least near 11 to 16 MHz, where the supply is amplified by 2.7 to 7.1 dB (the most at slow), so supply noise in that band reaches the clock rail larger (psrr bench figure psrr_peak_db at the five corners, sign-off run of 71df1c2). The gain margin is least at full load, 7.2 dB at slow and 1.98 V (row gain_margin) and 7.2 dB at fs, -40 C, 1.98 V, res and cap high, the least over the sixteen corners outside sign-off (``make crossings`` on 71df1c2, doc/crossings.rst).

Off state
---------

With en low the gate of the pass device is held at vin and an nfet pulls vout to vss. The output stays below 0.1 mV with no load and the supply draws at most 0.55 uA, at the fast corner. While the supply ramps up with en low, two small capacitors hold the enable restore in its disabled state, and the output rises by at most 78 mV for ramps of 10 us, 1 us and 100 ns over the five corners (off_state bench in the sign-off run of 71df1c2, fast_rc_high the most), and by 94 to 96 mV at the four fs corners at 100 C (``make crossings`` on 71df1c2, doc/crossings.rst), within the project's 100 mV by 4.4 mV. The bias block draws no static current.

Below the supply range
----------------------

As vin falls below the specified range at 2 mA, the output leaves its 1% band downward at the slow corner, where the pass device runs out of gate drive: at 116 mV of headroom at -40 C, and downward at 117 mV at 100 C (43 mV at 100 C before the protection, whose headroom sense holds the output 75 to 90 mV below vin in deep dropout) (dropout bench in the sign-off run of 71df1c2, extracted leaves). The dropout figure is taken where the output first leaves its band in either direction. With the mirror at its earlier length the amplifier lost its headroom first at 2 mA and let the output rise to 1.30 V near vin = 1.35 V, which the lower mirror threshold of this revision avoids at that load. At 50 uA the amplifier still loses its headroom first at slow and sf_cold_rc_low, and the output rises above its 1% band below the supply range before it falls: at -40 C it peaks at 1.218 V near vin = 1.30 V at slow and at 1.263 V near vin = 1.34 V at sf_cold_rc_low (``signoff sim signoff/gopal.toml dropout --corner slow,sf_cold_rc_low --samples 0 --at iload=50u`` on 4c7785c, extracted leaves).

No load and steps from no load
------------------------------

The specified load range starts at 50 uA. Below it the output pole falls under the light-load crossover, but the loop keeps at least 38.3 degrees of margin at no load (row no_load_margin) and the output does not ring (row no_load_ripple, 0 mV at typical). A step from no load to 2 mA in 1 us undershoots more than a step from 50 uA: 126 mV at typical, 108 mV at slow, 138 mV at fast, 165 mV at fast_rc_high and 90 mV at sf_cold_rc_low (load_step bench in the sign-off run of 71df1c2, figure no_load_undershoot_mv). The undershoot limit of the specification applies to steps from 50 uA only.

Behavioural model
-----------------

model/gopal_ldo.va is a Verilog-A model of gopal_ldo with the same pins, for system simulation. ``make model`` compiles it with OpenVAF. The command bench ``model`` fits its parameters to runs of the blocks at each corner, then runs the same load step, supply rejection, enable ramp and start-up with en at 0.8 V on the model and on the transistors. The figures below are at typical, from the model bench in the sign-off run of 71df1c2 (``signoff run signoff/gopal.toml``, fresh clone) with the model fitted to the extracted leaves; the transistors' loop figures are from the loop bench of the same run at 50 uA and 2 mA. The wall clock was taken with the other benches running beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - Undershoot, 50 uA to 2 mA in 1 us
     - 79.7 mV
     - 81.9 mV
   * - Overshoot, 2 mA to 50 uA in 1 us
     - 77.0 mV
     - 74.4 mV
   * - Supply rejection at 10 kHz, 2 mA
     - 64.6 dB
     - 64.6 dB
   * - Loop gain at DC, 2 mA
     - 76.8 dB
     - 78.3 dB
   * - Unity-gain frequency, 2 mA
     - 1.48 MHz
     - 1.48 MHz
   * - Phase margin, 2 mA
     - 98.2 deg
     - 96.4 deg
   * - Phase margin, 50 uA
     - 56.9 deg
     - 56.1 deg
   * - Enable threshold, en rising
     - 0.571 V
     - 0.574 V
   * - Enable threshold, en falling
     - 0.541 V
     - 0.538 V
   * - Output error with en at 0.8 V, 2 mA
     - -0.01 mV
     - -0.01 mV
   * - Wall clock of the load step
     - 0.40 s
     - 29.7 s

The same bench at each of the five corners in that run gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model against transistors, over the five corners
     - Worst corner
   * - Undershoot error
     - -2.8% to +3.0%
     - typical (below), slow (above)
   * - Overshoot error
     - +3.2% to +7.2%
     - fast_rc_high
   * - Supply rejection at 10 kHz, model less transistors
     - -0.24 to +0.20 dB
     - fast
   * - Enable thresholds
     - within 10.4 mV
     - sf_cold_rc_low
   * - Output with en at 0.8 V, 2 mA
     - within 0.03 mV of the transistors'
     - fast

The transistor figures of this datasheet remain the ones to design against. The model's input offset is vos + vos_draw vos_sigma. vos_sigma is the amplifier's offset sigma from 30 seeded mismatch runs at the corner (0.69 mV at typical, 0.65 to 0.74 mV over the five corners), and a system simulation sets vos_draw to a standard-normal draw in each sample. The model's enable is a smooth step without hysteresis.

The model's pass-device law is fitted with ten times the weight in the regulation window (vin from 1.62 to 1.98 V, vout within 100 mV of 1.2 V, half the light load to twice the full load), where it is within 1.7% rms and 3.9% at worst of the transistor. Over the whole sweep above 1 uA it is within 5.6 to 9.2% rms, with errors of up to 25% at 0.1 to 0.2 V of drain-source voltage and 44% deep in dropout, so the model is not meant for dropout (model bench at the five corners with gopal_ea and gopal_div extracted and the other leaves as schematics, design notes "Model after the mirror change"; not retaken since the other leaves were drawn). Its supply feed-forward is linear, so it does not show the saturation on a fast rising supply edge.

Not characterised
-----------------

- Every leaf is drawn and extracted, but gopal_ldo is not: the wiring between the blocks is estimated wire loads in spice/gopal_ldo.spice.
- Extraction is capacitance only in the whole-regulator rows. The pass device's wire resistance is extracted only for its own dropout row (signoff/gopal_pass.toml).
- Outside the five corners of sign-off, at ss, -40 C and 1.98 V with res and cap high, the output peaks at 1.304 V after the supply dip to 1.2 V with 1 us edges, beyond the project's 1.30 V (listed in signoff/pending); at ff, -40 C and 1.98 V it peaks at 1.297 V, and a 1 Ohm short draws 9.38 mA, the most of the 21 corners (``make crossings`` on 71df1c2, extracted leaves).
- Magic counts the capacitor's top-plate sheet over its bottom plate as 0.3 pF of extra coupling between vin and the feed-forward node, which raises the supply rejection at 10 kHz at the fast corner by up to about 2 dB. The slow corner, which sets the minimum, moved by 0.1 dB.
- Mismatch is run with 30 samples at typical, slow and fast. The offset-yield figures that ``make budget`` prints assume a normal spread, which says nothing about gross defects.
- Noise is from the .noise analysis at the operating point. ngspice's devices are silent in transient.
- Line and load regulation and the random load steps are from the model only. These are the model's figures, which the transistors do not bear out at 50 uA or at slow and fast (see Line and load regulation), so they are not to be designed against. No bench of the project measures the transistors' line regulation, and their load regulation is measured at typical only.
- The model bench runs at every corner in sign-off, without mismatch. Its offset spread is a draw from the amplifier's sigma and not the offset of the transistors' own sample, and no row runs the model with samples.
- Antenna and density rules are not run on the drawn blocks.
- Sign-off holds five corners. The other skewed process corners (sf and fs at -40 C and 1.62 V and at 100 C at both supply ends, with res and cap low and high) and the crossings are run by ``make crossings`` outside CI, and doc/crossings.rst gives each row's worst case there.

Curves
------

Each curve is drawn by ``make plots`` (doc/plots.py) from runs of the project's benches through ``signoff sim signoff/gopal.toml`` at commit dc59672, with every leaf extracted (capacitance only). The script prints the command behind each PNG.

.. list-table::
   :header-rows: 1

   * - Curve
     - Run
   * - .. image:: gopal_psrr.png

       Supply rejection against frequency at 2 mA, typical, slow and fast
     - ``signoff sim signoff/gopal.toml psrr --corner typical,slow,fast``
   * - .. image:: gopal_loop.png

       Loop gain and phase at 50 uA and 2 mA, typical
     - ``signoff sim signoff/gopal.toml loop --corner typical --at iload=50u,2m``
   * - .. image:: gopal_load_step.png

       Load step from 50 uA to 2 mA and back in 1 us, typical
     - ``signoff sim signoff/gopal.toml load_step --corner typical``
   * - .. image:: gopal_line_step.png

       Line step from 1.62 to 1.98 V and back in 1 us at 2 mA, typical
     - ``signoff sim signoff/gopal.toml line_step --corner typical``
   * - .. image:: gopal_startup.png

       Start-up on a 10 us supply ramp and on enable, typical
     - ``signoff sim signoff/gopal.toml startup --corner typical``
   * - .. image:: gopal_protection.png

       A 1 Ohm short from 100 to 200 us at 50 uA, and a supply dip to 1.2 V for 10 us with 1 us and 200 ns edges, typical
     - ``signoff sim signoff/gopal.toml short --corner typical`` and the start-up run above
   * - .. image:: gopal_dropout.png

       Output against supply at 2 mA, slow, -40 and 100 C
     - ``signoff sim signoff/gopal.toml dropout --corner slow --at temp=-40,100``
   * - .. image:: gopal_output_error.png

       Output error over 30 mismatch samples at 50 uA and 2 mA, typical
     - ``signoff sim signoff/gopal.toml regulation --corner typical --samples 30 --at iload=50u,2m``
   * - .. image:: gopal_model_load_step.png

       Load step on the model and on the transistors, typical
     - ``signoff sim signoff/gopal.toml model --corner typical``
   * - .. image:: gopal_sweeps.png

       Random load steps on the model, typical, slow and fast
     - ``make sweeps``
   * - .. image:: gopal_ea_layout.png

       gopal_ea as drawn, 15,588 um2
     - ``make plot``
   * - .. image:: gopal_div_layout.png

       gopal_div as drawn, 1,660 um2
     - ``make plot``
   * - .. image:: gopal_bias_layout.png

       gopal_bias as drawn, 5,030 um2
     - ``make plot``
   * - .. image:: gopal_comp_layout.png

       gopal_comp as drawn, 4,165 um2
     - ``make plot``
   * - .. image:: gopal_pass_layout.png

       gopal_pass as drawn, 16,793 um2
     - ``make plot``
   * - .. image:: gopal_cout_layout.png

       gopal_cout as drawn, 106,290 um2
     - ``make plot``

