Supply path measurement on outputs with known couplings to vdd
* Each output couples to vdd through its own capacitor, 10 fF for out0 and 5 fF for the others,
* which gives 2*pi*10 MHz*10 fF = 0.628 uA/V on out0 at the top of the sweep. Each bias line
* stands on 1 kohm to vss, and out0, out1 and out2 take 0.3, 0.2 and 0.1 uA/V of the line's
* difference from vdd, from vbp, vbpc and vbnc. The two parts are in quadrature, so out0 is the
* worst with a total of sqrt(0.628^2 + 0.3^2) = 0.696 uA/V at 10 MHz, which is also the peak:
* pin_ua_per_v_10meg = 0.628 and bias_ua_per_v_10meg = 0.3.
vsupply vdd 0 dc 1.8 ac 1
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6
ccouple0 vdd out0 10f
ccouple1 vdd out1 5f
ccouple2 vdd out2 5f
ccouple3 vdd out3 5f
rline_vbp vbp 0 1k
rline_vbpc vbpc 0 1k
rline_vbnc vbnc 0 1k
gbias0 vdd out0 vdd vbp 0.3u
gbias1 vdd out1 vdd vbpc 0.2u
gbias2 vdd out2 vdd vbnc 0.1u
chold_vbp vbp vdd 0
chold_vbpc vbpc vdd 0
chold_vbnc vbnc vdd 0
.include benches/measure/supply_paths.spice
.end
