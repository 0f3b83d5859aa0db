Calibrate measurement in the 5 uA range on signals with a known answer
* The edges, codes and sense node are those of the 20 uA case, and the range_5u pin is high,
* so nominal_ua = 5. The outputs deliver nothing until done and then 5.05, 4.95, 5.06 and 4.98 uA,
* so error_pct = 1.2 (branch 2), where a 20 uA nominal would give 75.25. Output 0 dips by
* 0.1515 uA (3%) and output 3 by 0.0996 uA (2%), each flat over three whole 100 ns windows after
* done, so done_settled_pct = 3.0 and out_low_ua = 4.8804. The supply takes 500 uA before the
* reset release, 60 uA during calibration and 40 uA after done, so
* idd_ua = (60 + 40 - 20.04) / 2 = 39.98.
vclk clk 0 pulse(0 1.8 0.5u 5n 5n 495n 1u)
vrst rst_n 0 pwl(0 0 2.2u 0 2.205u 1.8)
vdone done 0 pwl(0 0 54.51u 0 54.515u 1.8)
iidd 0 supply pwl(0 500u 2.1u 500u 2.11u 60u 54.5115u 60u 54.5125u 40u)
vidd supply 0 0
ibranch0 0 out0 pwl(0 0 54.5115u 0 54.5125u 5.05u 55.0125u 5.05u 55.1125u 4.8985u 55.4125u 4.8985u 55.5125u 5.05u)
ibranch1 0 out1 pwl(0 0 54.5115u 0 54.5125u 4.95u)
ibranch2 0 out2 pwl(0 0 54.5115u 0 54.5125u 5.06u)
ibranch3 0 out3 pwl(0 0 54.5115u 0 54.5125u 4.98u 57.5125u 4.98u 57.6125u 4.8804u 57.9125u 4.8804u 58.0125u 4.98u)
vout0 out0 0 0
vout1 out1 0 0
vout2 out2 0 0
vout3 out3 0 0
vrange range_5u 0 1.8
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
