Gopal short: supply current and its ripple with vout shorted to vss through 1 Ohm, and the output's peak after release
.param iload=50u
.include ../spice/gopal_ldo.spice
.include rig.spice

vsupply vin 0 pwl(0 0 10u {vdd})
venable endrive 0 pwl(0 0 10u 0 10.01u {vdd})
ifeed 0 feed {iload}
xrig vin endrive vout vout feed gopal_rig

* the short, 1 Ohm switched in at 100 us and released at 200 us
* the switch is 2 mm wide, so it adds about 0.2 Ohm at 300 mA
vshort drive 0 pwl(0 0 100u 0 100.01u 1.8 200u 1.8 200.01u 0)
xswitch vout drive short 0 sky130_fd_pr__nfet_01v8 w=2000 l=0.15 nf=200
+ ad=290 as=292.9 pd=2058 ps=2078.6
rshort short 0 1

.control
set num_threads=1
save v(vout) i(vsupply)
tran 20n 400u
wrdata short.dat v(vout) i(vsupply)
meas tran i_short avg i(vsupply) from=150u to=200u
meas tran i_ripple pp i(vsupply) from=150u to=200u
meas tran v_short avg v(vout) from=150u to=200u
meas tran v_peak max v(vout) from=200u to=400u
meas tran v_end avg v(vout) from=380u to=400u
let short_ma = -i_short * 1000
let short_ripple_ma = i_ripple * 1000
let short_vout_mv = v_short * 1000
let short_release_peak_v = v_peak
let short_final_v = v_end
echo "short_ma = $&short_ma"
echo "short_ripple_ma = $&short_ripple_ma"
echo "short_vout_mv = $&short_vout_mv"
echo "short_release_peak_v = $&short_release_peak_v"
echo "short_final_v = $&short_final_v"
.endc
.end
