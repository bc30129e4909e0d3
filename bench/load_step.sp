Gopal load_step: 0.05 to 2 mA and back with 1 us edges, then 0 to 2 mA
.include ../spice/gopal_ldo.spice
.include rig.spice

vsupply vin 0 pwl(0 0 10u {vdd})
venable endrive 0 pwl(0 0 10u 0 10.01u {vdd})
ifeed 0 feed pwl(0 50u 200u 50u 201u 2m 300u 2m 301u 50u 400u 50u 401u 0 600u 0 601u 2m)
xrig vin endrive vout vout feed gopal_rig

.control
set num_threads=1
save v(vout) @m.xrig.xsink.msky130_fd_pr__nfet_01v8[id]
* steps of at most 50 ns, which moved the undershoot by 0.3 mV against 20 ns
tran 20n 700u 0 50n
wrdata load_step.dat v(vout) @m.xrig.xsink.msky130_fd_pr__nfet_01v8[id]
meas tran v_light avg v(vout) from=190u to=200u
meas tran v_low min v(vout) from=200u to=300u
meas tran v_high max v(vout) from=300u to=400u
meas tran v_final avg v(vout) from=390u to=400u
* the lowest point after the release, where a gate pulled too far up shows
meas tran v_after min v(vout) from=301u to=400u
meas tran v_idle avg v(vout) from=590u to=600u
meas tran v_low_idle min v(vout) from=600u to=700u
let undershoot_mv = (v_light - v_low) * 1000
let overshoot_mv = (v_high - v_final) * 1000
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
let release_dip_mv = (v_final - v_after) * 1000
echo "release_dip_mv = $&release_dip_mv"
let no_load_undershoot_mv = (v_idle - v_low_idle) * 1000
echo "no_load_undershoot_mv = $&no_load_undershoot_mv"
.endc
.end
