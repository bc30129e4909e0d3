Gopal line_step: vin from 1.62 to 1.98 V and back with 1 us and 100 ns edges at 2 mA
.param iload=2m
.include ../spice/gopal_ldo.spice
.include rig.spice

* vin steps across the whole supply range at every corner, and en sits at the corner's supply
vsupply vin 0 pwl(0 0 10u 1.62 200u 1.62 201u 1.98 300u 1.98 301u 1.62 400u 1.62)
venable endrive 0 pwl(0 0 10u 0 10.01u {vdd})
ifeed 0 feed {iload}
xrig vin endrive vout vout feed gopal_rig

* the same with 100 ns edges, faster than the supply feed-forward can follow upward
vsupply2 vin2 0 pwl(0 0 10u 1.62 200u 1.62 200.1u 1.98 300u 1.98 300.1u 1.62 400u 1.62)
venable2 endrive2 0 pwl(0 0 10u 0 10.01u {vdd})
ifeed2 0 feed2 {iload}
xrig2 vin2 endrive2 vout2 vout2 feed2 gopal_rig

.control
set num_threads=1
save v(vout) v(vin) v(vout2)
tran 20n 400u
wrdata line_step.dat v(vin) v(vout)
meas tran v_low avg v(vout) from=190u to=200u
meas tran v_peak max v(vout) from=200u to=300u
meas tran v_high avg v(vout) from=290u to=300u
meas tran v_dip min v(vout) from=300u to=400u
meas tran v_low2 avg v(vout2) from=190u to=200u
meas tran v_peak2 max v(vout2) from=200u to=300u
meas tran v_high2 avg v(vout2) from=290u to=300u
meas tran v_dip2 min v(vout2) from=300u to=400u
let line_overshoot_mv = (v_peak - v_low) * 1000
let line_undershoot_mv = (v_high - v_dip) * 1000
let fast_line_overshoot_mv = (v_peak2 - v_low2) * 1000
let fast_line_undershoot_mv = (v_high2 - v_dip2) * 1000
echo "line_overshoot_mv = $&line_overshoot_mv"
echo "line_undershoot_mv = $&line_undershoot_mv"
echo "fast_line_overshoot_mv = $&fast_line_overshoot_mv"
echo "fast_line_undershoot_mv = $&fast_line_undershoot_mv"
.endc
.end
