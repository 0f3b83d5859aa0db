Noise measurement on resistors with a known thermal current
* 1 Mohm at 27 C gives 0.1287 pA per root hertz, which over 1 kHz to 10 MHz integrates to
* 0.407 nA on out0, and 4 Mohm gives half of that on the others.
vsupply vdd 0 dc 1.8 ac 1
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6
rnoise0 out0 0 1meg
rnoise1 out1 0 4meg
rnoise2 out2 0 4meg
rnoise3 out3 0 4meg
hsense0 sense0 0 vout0 1
hsense1 sense1 0 vout1 1
hsense2 sense2 0 vout2 1
hsense3 sense3 0 vout3 1
.include benches/measure/noise.spice
.end
