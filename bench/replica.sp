Gopal replica: replica ratio and the adaptive tail's share, on the schematic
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
save i(vsupply)
save @m.xrig.xdut.xpass.xpass.msky130_fd_pr__pfet_01v8[id] @m.xrig.xdut.xpass.xrep.msky130_fd_pr__pfet_01v8[id]
tran 100n 300u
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
