.subckt gopal_ldo vin vss en vref vout sense

xbias vin vss en ibias gopal_bias
xea vin vss fb vref ibias isense gate gopal_ea
xcomp gate vout vss gopal_comp
xpass vin vss en gate vout isense gopal_pass
xdiv sense fb vss gopal_div
xcout vout vss gopal_cout

* wiring between blocks
cwibias ibias vss 30f
cwisense isense vss 30f
cwgate gate vss 60f
cwfb fb vss 30f
cwvref vref vss 30f
cwen en vss 20f
.ends gopal_ldo
