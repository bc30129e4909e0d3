Gopal off state: output and supply current with en low and no load, and the output during ramps
.param iload=0
.include ../spice/gopal_ldo.spice
.include rig.spice

vsupply vin 0 pwl(0 0 10u {vdd})
venable endrive 0 0
ifeed 0 feed {iload}
xrig vin endrive vout vout feed gopal_rig

* the same with supply ramps of 1 us and 100 ns
vsupply2 vin2 0 pwl(0 0 1u {vdd})
venable2 endrive2 0 0
ifeed2 0 feed2 {iload}
xrig2 vin2 endrive2 vout2 vout2 feed2 gopal_rig
vsupply3 vin3 0 pwl(0 0 100n {vdd})
venable3 endrive3 0 0
ifeed3 0 feed3 {iload}
xrig3 vin3 endrive3 vout3 vout3 feed3 gopal_rig

.control
set num_threads=1
save v(vout) i(vsupply) v(vout2) v(vout3)
* steps of at most 100 ns, which moved the ramp peaks by less than 0.4 mV against 10 ns
tran 10n 200u 0 100n
meas tran vout_end avg v(vout) from=180u to=200u
meas tran i_supply avg i(vsupply) from=180u to=200u
meas tran peak_10u max v(vout) from=0 to=100u
meas tran peak_1u max v(vout2) from=0 to=100u
meas tran peak_100n max v(vout3) from=0 to=100u
let off_vout_mv = vout_end * 1000
let off_iq_ua = -i_supply * 1e6
let off_ramp_peak_mv = 1000 * max(max(peak_10u, peak_1u), peak_100n)
echo "off_vout_mv = $&off_vout_mv"
echo "off_iq_ua = $&off_iq_ua"
echo "off_ramp_peak_mv = $&off_ramp_peak_mv"
.endc
.end
