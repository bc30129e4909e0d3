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
save v(vout) v(xrig.vref) v(xrig.xdut.fb) v(xrig.xdut.xea.diode) v(xrig.xdut.xea.tail) i(vsupply)
save @m.xrig.xdut.xpass.xpass.msky130_fd_pr__pfet_01v8[id] @m.xrig.xdut.xpass.xrep.msky130_fd_pr__pfet_01v8[id]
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

* replica and adaptive tail
* the copy sits inside gopal_ea, so its share is taken as the supply current that
* neither the pass device nor its replica carries, at iload less at no load
let pass_ua = 1e6 * @m.xrig.xdut.xpass.xpass.msky130_fd_pr__pfet_01v8[id]
let replica_ua = 1e6 * @m.xrig.xdut.xpass.xrep.msky130_fd_pr__pfet_01v8[id]
let rest_ua = -1e6 * i(vsupply) - pass_ua - replica_ua
meas tran pass_end avg pass_ua from=180u to=200u
meas tran replica_end avg replica_ua from=180u to=200u
meas tran rest_end avg rest_ua from=180u to=200u
meas tran rest_idle avg rest_ua from=290u to=300u
let replica_ratio = pass_end / replica_end
let adaptive_ua = rest_end - rest_idle
echo "replica_ratio = $&replica_ratio"
echo "adaptive_ua = $&adaptive_ua"
.endc
.end
