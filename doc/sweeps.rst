..
   Written by model/sweeps.py (make sweeps) from its own runs; do not edit by hand.

This file is written by ``make sweeps`` (model/sweeps.py). Every figure below is from the Verilog-A model, model/gopal_ldo.va, fitted at each corner by ``signoff sim signoff/gopal.toml model --corner typical,slow,fast -j 1 --out build/sweeps/fit``, and run in ngspice with the load mirror of bench/rig.spice; the 200 pF of gopal_cout is the model's own cload. The decks and their data are in build/sweeps/CORNER.

Stimuli:

- Line regulation: vin from 1.62 to 1.98 V in 10 ms and back, at 50 uA and 2 mA. The slope of vout against vin is fitted over each ramp less 50 us at its ends.
- Line step: bench/line_step.sp, vin from 1.62 to 1.98 V and back in 1 us.
- Load regulation: the load from 50 uA to 2 mA in 10 ms and back at the corner's supply, the slope of vout against the load mirror's current.
- Random load steps: 41 steps of 1 us between 50 uA and 2 mA over 1 ms, levels and dwell times (4 to 40 us) drawn with seed 20240611. Undershoot and overshoot are taken against vout over the 10 us before the first step, and their times are from the start of the steps.

===================================  =====  =======  =======  ======
Figure                               Unit   typical  slow     fast
===================================  =====  =======  =======  ======
Line regulation, vin rising, 50 uA   mV/V   -0.436   -0.0437  -0.29
Line regulation, vin falling, 50 uA  mV/V   -0.435   -0.0436  -0.29
Line regulation, vin rising, 2 mA    mV/V   -0.255   -0.0171  -0.183
Line regulation, vin falling, 2 mA   mV/V   -0.255   -0.0171  -0.183
Line step overshoot, 50 uA           mV     45.8     56       38.3
Line step undershoot, 50 uA          mV     47.8     60.2     39.3
Line step overshoot, 2 mA            mV     25.4     27.6     23.2
Line step undershoot, 2 mA           mV     25.4     27.7     23.2
Load regulation, load rising         mV/mA  -0.159   -0.084   -0.239
Load regulation, load falling        mV/mA  -0.171   -0.095   -0.251
Random steps, worst undershoot       mV     80.5     68.5     90.3
Random steps, its time               us     11       11       11
Random steps, worst overshoot        mV     34.5     30.1     38.1
Random steps, its time               us     52.5     52.5     52.5
===================================  =====  =======  =======  ======

The transistors at typical beside the model, every leaf extracted (capacitance only). The line step is from ``signoff sim signoff/gopal.toml line_step --corner typical --samples 0 -j 1 --out build/sweeps/line_step``. The transistors' load regulation is the change of the regulation bench's output error from 50 uA to 2 mA, from ``signoff sim signoff/gopal.toml regulation --corner typical --samples 0 -j 1 --out build/sweeps/regulation --at iload=50u,2m``, and the model's is the mean of its two ramps.

==========================  =====  ======  ===========
Figure                      Unit   Model   Transistors
==========================  =====  ======  ===========
Line step overshoot, 2 mA   mV     25.4    33.2
Line step undershoot, 2 mA  mV     25.4    20.7
Load regulation             mV/mA  -0.165  -0.172
==========================  =====  ======  ===========

doc/gopal_sweeps.png shows the random load steps at the three corners (model, from the runs above).

None of the runs failed.
