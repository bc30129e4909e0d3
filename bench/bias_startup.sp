Gopal bias start-up: ibias after en rises, the reference alone with the amplifier's tail diode as its load
.include ../spice/gopal_bias.spice

vsupply vin 0 {vdd}

* en through 1 kOhm with 10 ns edges, after 5 us held off
venable endrive 0 pwl(0 0 5u 0 5.01u {vdd})
renable endrive en 1k

xdut vin 0 en ibias gopal_bias

* load: xref of gopal_ea, with a zero-volt meter in series
vmeter ibias load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
save v(en) i(vmeter)
tran 10n 305u 0 20n
wrdata bias_startup.dat v(en) i(vmeter)
meas tran ibias_end avg i(vmeter) from=285u to=305u
let ibias_ua = ibias_end * 1e6
echo "ibias_ua = $&ibias_ua"
.endc
.end
