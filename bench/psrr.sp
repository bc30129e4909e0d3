Gopal psrr: supply rejection at 2 mA
.param iload=2m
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
  ac dec 20 100 100meg
  wrdata psrr.dat v(vout)
  meas ac gain_1k find vdb(vout) at=1k
  meas ac gain_10k find vdb(vout) at=10k
  meas ac gain_100k find vdb(vout) at=100k
  let psrr_1k_db = -gain_1k
  let psrr_10k_db = -gain_10k
  let psrr_100k_db = -gain_100k
  echo "psrr_1k_db = $&psrr_1k_db"
  echo "psrr_10k_db = $&psrr_10k_db"
  echo "psrr_100k_db = $&psrr_100k_db"

* the least rejection above 1 MHz, where the loop has run out and the supply reaches vout through the pass device
  let gain = vdb(vout)
  let hertz = real(frequency)
  let psrr_peak_db = 1000
  let psrr_peak_hz = 0
  let index = 0
  while index < length(gain)
    if hertz[index] >= 1e6 & -gain[index] < psrr_peak_db
      let psrr_peak_db = -gain[index]
      let psrr_peak_hz = hertz[index]
    end
    let index = index + 1
  end
  echo "psrr_peak_db = $&psrr_peak_db"
  echo "psrr_peak_hz = $&psrr_peak_hz"
end
.endc
.end
