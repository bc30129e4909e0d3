Gopal regulation: output error, amplifier offset and pair headroom
.param iload=50u
.param en_level={vdd}
.include ../spice/gopal_ldo.spice
.include rig.spice

vsupply vin 0 pwl(0 0 10u {vdd})
* en follows vin until 200 us, then sits at en_level
venable endrive 0 pwl(0 0 10u 0 10.01u {vdd} 200u {vdd} 200.01u {en_level})
* the load leaves at 250 us, so the adaptive share can be taken against no load
ifeed 0 feed pwl(0 {iload} 250u {iload} 251u 0)
xrig vin endrive vout vout feed gopal_rig

.control
set num_threads=1
save v(vout) v(xrig.vref) v(xrig.xdut.fb) v(xrig.xdut.xea.diode) v(xrig.xdut.xea.tail)
tran 100n 300u
meas tran vout_end avg v(vout) from=180u to=200u
meas tran fb_end avg v(xrig.xdut.fb) from=180u to=200u
meas tran vref_end avg v(xrig.vref) from=180u to=200u
meas tran diode_end avg v(xrig.xdut.xea.diode) from=180u to=200u
meas tran tail_end avg v(xrig.xdut.xea.tail) from=180u to=200u
meas tran vout_level avg v(vout) from=230u to=250u
let error_mv = (vout_end - 1.2) * 1000
let offset_mv = (fb_end - vref_end) * 1000
let pair_vds_mv = (diode_end - tail_end) * 1000
let enable_shift_mv = (vout_level - vout_end) * 1000
echo "error_mv = $&error_mv"
echo "offset_mv = $&offset_mv"
echo "pair_vds_mv = $&pair_vds_mv"
echo "enable_shift_mv = $&enable_shift_mv"

.endc
.end
