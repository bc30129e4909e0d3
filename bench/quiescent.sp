Gopal quiescent: supply current and output ripple at no load
.param iload=0
.include ../spice/gopal_ldo.spice
.include rig.spice

vsupply vin 0 pwl(0 0 10u {vdd})
venable endrive 0 pwl(0 0 10u 0 10.01u {vdd})
ifeed 0 feed {iload}
xrig vin endrive vout vout feed gopal_rig

.control
set num_threads=1
save v(vout) i(vsupply)
tran 100n 400u 0 100n
meas tran i_supply avg i(vsupply) from=380u to=400u
meas tran v_max max v(vout) from=380u to=400u
meas tran v_min min v(vout) from=380u to=400u
let iq_ua = -i_supply * 1e6
let ripple_mv = (v_max - v_min) * 1000
echo "iq_ua = $&iq_ua"
echo "ripple_mv = $&ripple_mv"
.endc
.end
