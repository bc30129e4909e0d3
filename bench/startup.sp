Gopal startup: supply ramps of 10 us, 1 ms and 1 us, enable after 30 us and after 1 ms low, supply dips, ramps at 1 mA with en on vin
.param iload=50u
.include ../spice/gopal_ldo.spice
.include rig.spice

* 10 us ramp with en high, then en low for 30 us, then a dip to 1.2 V with 200 ns edges
vsupply1 vin1 0 pwl(0 0 10u {vdd} 800u {vdd} 800.2u 1.2 810.2u 1.2 810.4u {vdd})
venable1 endrive1 0 pwl(0 0 10u {vdd} 400u {vdd} 400.01u 0 430u 0 430.01u {vdd})
ifeed1 0 feed1 {iload}
xrig1 vin1 endrive1 vout1 vout1 feed1 gopal_rig

* 1 ms ramp with en high
vsupply2 vin2 0 pwl(0 0 1m {vdd})
venable2 endrive2 0 pwl(0 0 1m {vdd})
ifeed2 0 feed2 {iload}
xrig2 vin2 endrive2 vout2 vout2 feed2 gopal_rig

* 10 us ramp with en low, en rises 1.09 ms later
vsupply3 vin3 0 pwl(0 0 10u {vdd})
venable3 endrive3 0 pwl(0 0 1.1m 0 1.10001m {vdd})
ifeed3 0 feed3 {iload}
xrig3 vin3 endrive3 vout3 vout3 feed3 gopal_rig

* 1 us ramp with en high, then vin dips to 1.2 V for 10 us with 1 us edges
vsupply4 vin4 0 pwl(0 0 1u {vdd} 600u {vdd} 601u 1.2 611u 1.2 612u {vdd})
venable4 endrive4 0 pwl(0 0 1u {vdd})
ifeed4 0 feed4 {iload}
xrig4 vin4 endrive4 vout4 vout4 feed4 gopal_rig

* 1 us and 1 ms ramps at 1 mA, en tied to vin
vsupply5 vin5 0 pwl(0 0 1u {vdd})
ifeed5 0 feed5 1m
xrig5 vin5 vin5 vout5 vout5 feed5 gopal_rig
vsupply6 vin6 0 pwl(0 0 1m {vdd})
ifeed6 0 feed6 1m
xrig6 vin6 vin6 vout6 vout6 feed6 gopal_rig

.control
set num_threads=1
save v(vin1) v(xrig1.en) v(vout1) v(vin2) v(xrig2.en) v(vout2) v(vin3) v(xrig3.en) v(vout3) v(vin4) v(xrig4.en) v(vout4)
save v(vin5) v(xrig5.en) v(vout5) v(vin6) v(xrig6.en) v(vout6) i(vsupply1) i(vsupply2) i(vsupply3) i(vsupply4)
tran 100n 1.4m
wrdata startup.dat v(vin1) v(xrig1.en) v(vout1) v(vin2) v(xrig2.en) v(vout2) v(vin3) v(xrig3.en) v(vout3) v(vin4) v(xrig4.en) v(vout4) v(vin5) v(xrig5.en) v(vout5) v(vin6) v(xrig6.en) v(vout6)

* supply current at the end, near zero where the bias never started
meas tran i_ramp avg i(vsupply1) from=1.38m to=1.4m
meas tran i_slow_ramp avg i(vsupply2) from=1.38m to=1.4m
meas tran i_late_enable avg i(vsupply3) from=1.38m to=1.4m
meas tran i_dip avg i(vsupply4) from=1.38m to=1.4m
.endc
.end
