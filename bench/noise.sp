Gopal noise: output noise from 10 Hz to 1 MHz
.param iload=50u
.include ../spice/gopal_ldo.spice
.include rig.spice

vsupply vin 0 dc {vdd} ac 1
venable endrive 0 dc {vdd}
ifeed 0 feed {iload}
xrig vin endrive vout vout feed gopal_rig

.control
set num_threads=1
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
if abs(vout_op - 1.2) < 0.05
  noise v(vout) vsupply dec 20 10 1meg
  setplot noise2
  let noise_uvrms = onoise_total * 1e6
  echo "noise_uvrms = $&noise_uvrms"
end
.endc
.end
