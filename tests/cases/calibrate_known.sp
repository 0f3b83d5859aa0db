Calibrate measurement on signals with a known answer
* done rises 10 ns after the 53rd clock edge that follows the reset release (54.5125 us). The
* outputs deliver nothing until done and then 20.1, 19.7, 20.4 and 19.9 uA, so error_pct = 2.0
* (branch 2). Output 0 dips by 0.603 uA (3%) and output 3 by 0.398 uA (2%), each flat over three
* whole 100 ns windows after done, so done_settled_pct = 3.0 and out_low_ua = 19.497. The supply
* takes 500 uA before the reset release, 130 uA during calibration and 120 uA after done, so
* idd_ua = (130 + 120 - 80.1) / 2 = 84.95. Sense dips to -0.12 V at 1 us and to -0.03 V at
* 30 us and peaks at 1.05 V, so sense_min_v = -0.12. The range_5u pin is low, so nominal_ua = 20.
vclk clk 0 pulse(0 1.8 0.5u 5n 5n 495n 1u)
vrst rst_n 0 pwl(0 0 2.2u 0 2.205u 1.8)
vdone done 0 pwl(0 0 54.51u 0 54.515u 1.8)
iidd 0 supply pwl(0 500u 2.1u 500u 2.11u 130u 54.5115u 130u 54.5125u 120u)
vidd supply 0 0
ibranch0 0 out0 pwl(0 0 54.5115u 0 54.5125u 20.1u 55.0125u 20.1u 55.1125u 19.497u 55.4125u 19.497u 55.5125u 20.1u)
ibranch1 0 out1 pwl(0 0 54.5115u 0 54.5125u 19.7u)
ibranch2 0 out2 pwl(0 0 54.5115u 0 54.5125u 20.4u)
ibranch3 0 out3 pwl(0 0 54.5115u 0 54.5125u 19.9u 57.5125u 19.9u 57.6125u 19.502u 57.9125u 19.502u 58.0125u 19.9u)
vout0 out0 0 0
vout1 out1 0 0
vout2 out2 0 0
vout3 out3 0 0
vrange range_5u 0 0
vsense xdut.xcore.sense 0 pwl(0 0.5 1u -0.12 2u 0.6 20u 1.05 21u 0.6 30u -0.03 31u 0.65)
* codes 24, 15, 9 and 29
vc00 code0_0 0 0
vc01 code0_1 0 0
vc02 code0_2 0 0
vc03 code0_3 0 1.8
vc04 code0_4 0 1.8
vc10 code1_0 0 1.8
vc11 code1_1 0 1.8
vc12 code1_2 0 1.8
vc13 code1_3 0 1.8
vc14 code1_4 0 0
vc20 code2_0 0 1.8
vc21 code2_1 0 0
vc22 code2_2 0 0
vc23 code2_3 0 1.8
vc24 code2_4 0 0
vc30 code3_0 0 1.8
vc31 code3_1 0 0
vc32 code3_2 0 1.8
vc33 code3_3 0 1.8
vc34 code3_4 0 1.8
.control
tran 10n 75u
.endc
.include benches/measure/calibrate.spice
.end
