Gopal dropout: vin minus vout where vout falls 1% below its value at 1.8 V
.param iload=2m
.include ../spice/gopal_ldo.spice
.include rig.spice

* the one deck that sweeps its own supply, so it ignores {vdd}
vsupply vin 0 pwl(0 0 10u 1.8 200u 1.8 700u 1.3)
venable endrive 0 pwl(0 0 10u 0 10.01u 1.8 200u 1.8 700u 1.3)
ifeed 0 feed {iload}
xrig vin endrive vout vout feed gopal_rig

.control
set num_threads=1
save v(vout) v(vin) i(vsupply) v(xrig.xdut.gate) v(xrig.xdut.xea.diode) v(xrig.xdut.xea.tail) v(xrig.xdut.fb)
tran 100n 700u
wrdata dropout_trace.dat v(vin) v(vout) v(xrig.xdut.gate) v(xrig.xdut.xea.diode) v(xrig.xdut.xea.tail) v(xrig.xdut.fb)
meas tran vout_full avg v(vout) from=180u to=200u
let threshold = 0.99 * vout_full
meas tran vin_drop find v(vin) when v(vout)=threshold fall=1 td=200u
meas tran i_144 find i(vsupply) when v(vin)=1.44 fall=1 td=200u
let dropout_mv = (vin_drop - threshold) * 1000
let isupply_144_ua = -i_144 * 1e6
echo "dropout_mv = $&dropout_mv"
echo "isupply_144_ua = $&isupply_144_ua"
.endc
.end
