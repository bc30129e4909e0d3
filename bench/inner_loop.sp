Gopal inner loop: DC gain of the adaptive tail's own loop, by current injection at the sense diode
.param iload=2m
.include ../spice/gopal_ldo.spice
.include rig.spice

vsupply vin 0 dc {vdd}
venable endrive 0 dc {vdd}
ifeed 0 feed {iload}
xrig vin endrive vout sense feed gopal_rig

* outer loop closed at DC for the operating point, open above a few mHz
lbreak vout sense 1g
cbreak sense 0 1

* test current into the node that the replica feeds and the copy's gate sits on
iinject 0 xrig.xdut.xea.sensed dc 0 ac 1

.control
set num_threads=1
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
if abs(vout_op - 1.2) < 0.05
  ac dec 10 0.1 10meg
  wrdata inner_loop.dat v(xrig.xdut.xea.sensed) v(xrig.xdut.gate)

* the node's own impedance where the loop has fallen away, against its impedance at 0.1 Hz
  meas ac z_low_re find vr(xrig.xdut.xea.sensed) at=0.1
  meas ac z_low_im find vi(xrig.xdut.xea.sensed) at=0.1
  meas ac z_high_re find vr(xrig.xdut.xea.sensed) at=100k
  meas ac z_high_im find vi(xrig.xdut.xea.sensed) at=100k
  let inner_loop_gain = 1 - (z_high_re * z_low_re + z_high_im * z_low_im) / (z_low_re^2 + z_low_im^2)
  let z_high_phase_deg = 180 / pi * atan(z_high_im / z_high_re)
  echo "inner_loop_gain = $&inner_loop_gain"
  echo "z_high_phase_deg = $&z_high_phase_deg"
end
.endc
.end
