Gopal divider: output error from the divider ratio alone
.include ../spice/gopal_div.spice

* sense at 1.2 V through 100 Ohm
vsense drive 0 1.2
rsense drive sense 100

xdut sense fb 0 gopal_div

* pair gate on fb, its drain one mirror vsg below the supply, half the fixed tail
vdiode diode 0 {vdd - 1.2}
itail tail 0 4u
xinp diode fb tail 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

.control
set num_threads=1
op
let vout = 0.8 * v(sense) / v(fb)
let error_mv = (vout - 1.2) * 1000
echo "error_mv = $&error_mv"
.endc
.end
