Supply measurement on outputs with a known coupling to vdd
* 10 fF from vdd to out0 gives 2*pi*10 MHz*10 fF = 0.628 uA/V at the top of the sweep, and out1
* to out3 take a flat 0.3 uA/V, so psrr_ua_per_v = 0.628.
vsupply vdd 0 dc 1.8 ac 1
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6
ccouple0 vdd out0 10f
gcouple1 vdd out1 vdd 0 0.3u
gcouple2 vdd out2 vdd 0 0.3u
gcouple3 vdd out3 vdd 0 0.3u
.include benches/measure/supply.spice
.end
