Gopal enable pulse: output dip for low pulses on en of 50 ns, 200 ns, 1 us and 5 us at 2 mA
.param iload=2m
.include ../spice/gopal_ldo.spice
.include rig.spice

* every pulse starts at 200 us, with 10 ns edges, timed between the 50% points
vsupply vin 0 pwl(0 0 10u {vdd})
venable1 endrive1 0 pwl(0 0 10u {vdd} 200u {vdd} 200.01u 0 200.05u 0 200.06u {vdd})
venable2 endrive2 0 pwl(0 0 10u {vdd} 200u {vdd} 200.01u 0 200.2u 0 200.21u {vdd})
venable3 endrive3 0 pwl(0 0 10u {vdd} 200u {vdd} 200.01u 0 201u 0 201.01u {vdd})
venable4 endrive4 0 pwl(0 0 10u {vdd} 200u {vdd} 200.01u 0 205u 0 205.01u {vdd})
ifeed1 0 feed1 {iload}
ifeed2 0 feed2 {iload}
ifeed3 0 feed3 {iload}
ifeed4 0 feed4 {iload}
xrig1 vin endrive1 vout1 vout1 feed1 gopal_rig
xrig2 vin endrive2 vout2 vout2 feed2 gopal_rig
xrig3 vin endrive3 vout3 vout3 feed3 gopal_rig
xrig4 vin endrive4 vout4 vout4 feed4 gopal_rig

.control
set num_threads=1
save v(vout1) v(vout2) v(vout3) v(vout4)
* steps of at most 50 ns, which moved the dips by at most 0.22 mV against 10 ns
tran 10n 300u 0 50n
meas tran level avg v(vout1) from=180u to=200u
meas tran low1 min v(vout1) from=200u to=300u
meas tran low2 min v(vout2) from=200u to=300u
meas tran low3 min v(vout3) from=200u to=300u
meas tran low4 min v(vout4) from=200u to=300u
meas tran end1 avg v(vout1) from=290u to=300u
meas tran end4 avg v(vout4) from=290u to=300u
let pulse_50n_dip_mv = (level - low1) * 1000
let pulse_200n_dip_mv = (level - low2) * 1000
let pulse_1u_dip_mv = (level - low3) * 1000
let pulse_5u_dip_mv = (level - low4) * 1000
let recovered_mv = 1000 * max(abs(end1 - level), abs(end4 - level))
echo "pulse_50n_dip_mv = $&pulse_50n_dip_mv"
echo "pulse_200n_dip_mv = $&pulse_200n_dip_mv"
echo "pulse_1u_dip_mv = $&pulse_1u_dip_mv"
echo "pulse_5u_dip_mv = $&pulse_5u_dip_mv"
echo "recovered_mv = $&recovered_mv"
.endc
.end
