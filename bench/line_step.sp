Gopal line_step: vin from 1.62 to 1.98 V and back with 1 us edges at 2 mA
.param iload=2m
.include ../spice/gopal_ldo.spice
.include rig.spice

* vin steps across the whole supply range at every corner, and en sits at the corner's supply
vsupply vin 0 pwl(0 0 10u 1.62 200u 1.62 201u 1.98 300u 1.98 301u 1.62 400u 1.62)
venable endrive 0 pwl(0 0 10u 0 10.01u {vdd})
ifeed 0 feed {iload}
xrig vin endrive vout vout feed gopal_rig

.control
set num_threads=1
save v(vout) v(vin)
tran 20n 400u
wrdata line_step.dat v(vin) v(vout)
meas tran v_low avg v(vout) from=190u to=200u
meas tran v_peak max v(vout) from=200u to=300u
meas tran v_high avg v(vout) from=290u to=300u
meas tran v_dip min v(vout) from=300u to=400u
let line_overshoot_mv = (v_peak - v_low) * 1000
let line_undershoot_mv = (v_high - v_dip) * 1000
echo "line_overshoot_mv = $&line_overshoot_mv"
echo "line_undershoot_mv = $&line_undershoot_mv"
.endc
.end
