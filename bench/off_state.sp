Gopal off state: output and supply current with en low and no load
.param iload=0
.include ../spice/gopal_ldo.spice
.include rig.spice

vsupply vin 0 pwl(0 0 10u {vdd})
venable endrive 0 0
ifeed 0 feed {iload}
xrig vin endrive vout vout feed gopal_rig

.control
set num_threads=1
save v(vout) i(vsupply)
tran 100n 200u
meas tran vout_end avg v(vout) from=180u to=200u
meas tran i_supply avg i(vsupply) from=180u to=200u
let off_vout_mv = vout_end * 1000
let off_iq_ua = -i_supply * 1e6
echo "off_vout_mv = $&off_vout_mv"
echo "off_iq_ua = $&off_iq_ua"
.endc
.end
