Gopal enable threshold: en ramped slowly up and down with vin at full supply
.param iload=50u
.include ../spice/gopal_ldo.spice
.include rig.spice

vsupply vin 0 pwl(0 0 10u {vdd})
* en rises over 2 ms after the supply has settled, and falls over 2 ms
venable endrive 0 pwl(0 0 100u 0 2.1m {vdd} 2.2m {vdd} 4.2m 0)
ifeed 0 feed {iload}
xrig vin endrive vout vout feed gopal_rig

.control
set num_threads=1
save v(vout) v(xrig.en)
tran 1u 4.3m
meas tran t_on when v(vout)=1.188 rise=1
meas tran en_rise find v(xrig.en) at=t_on
meas tran t_off when v(vout)=0.6 fall=1
meas tran en_fall find v(xrig.en) at=t_off
let en_on_v = en_rise
let en_off_v = en_fall
echo "en_on_v = $&en_on_v"
echo "en_off_v = $&en_off_v"
.endc
.end
