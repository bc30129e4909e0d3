Gopal loop: phase margin by Tian's double injection between vout and sense
.param iload=50u
.include ../spice/gopal_ldo.spice
.include rig.spice

vsupply vin 0 dc {vdd}
venable endrive 0 dc {vdd}
ifeed 0 feed {iload}
xrig vin endrive vout sense feed gopal_rig

* zero-valued probe, positive side towards the divider
vprobe sense vout dc 0 ac 1
iprobe 0 vout dc 0 ac 0

.control
set num_threads=1
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
if abs(vout_op - 1.2) < 0.05
  ac dec 20 1 1g
  wrdata loop_voltage.dat v(sense)
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1 1g
  wrdata loop_current.dat i(vprobe)
end
.endc
.end
