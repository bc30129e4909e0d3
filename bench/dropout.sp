Gopal dropout: vin minus vout where vout leaves 1% about its value at 1.8 V
.param iload=2m
.include ../spice/gopal_ldo.spice
.include rig.spice

* the one deck that sweeps its own supply, so it ignores {vdd}
* down to 1.0 V at 1 mV/us, below any corner's crossing, since a corner with little
* dropout never left the band on a sweep that stopped at 1.3 V
vsupply vin 0 pwl(0 0 10u 1.8 200u 1.8 1000u 1.0)
venable endrive 0 pwl(0 0 10u 0 10.01u 1.8 200u 1.8 1000u 1.0)
ifeed 0 feed {iload}
xrig vin endrive vout vout feed gopal_rig

.control
set num_threads=1
save v(vout) v(vin) i(vsupply)
tran 100n 1000u
wrdata dropout_trace.dat v(vin) v(vout)
meas tran i_144 find i(vsupply) when v(vin)=1.44 fall=1 td=200u
let isupply_144_ua = -i_144 * 1e6
echo "isupply_144_ua = $&isupply_144_ua"
.endc
.end
