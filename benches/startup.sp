Tismira bias start-up, analog core delivering at code 16
.include cells/tismira_analog.spice
.include cells/tismira_biasgen.spice
.include cells/tismira_refsink.spice
.include cells/tismira_bypass.spice
.include cells/tismira_array.spice
.include cells/tismira_steer.spice
.include cells/tismira_comparator.spice

* SUPPLY
* A 1 ms ramp with en low, a power cycle into a 2 us ramp, and a power cycle into a 1 ms ramp
vsupply vdd 0 pwl(0 0 1m {vdd} 1.16m {vdd} 1.17m 0 1.3m 0 1.302m {vdd} 1.36m {vdd} 1.37m 0 1.5m 0 2.5m {vdd})

* ENABLE
* en rises with vdd settled at 1.1 ms, at the end of the 2 us ramp at 1.302 ms, and is high
* through the last ramp. It falls at 2.58 ms and rises again at 2.59 ms, after the change of range
* below. It comes from a buffer on vdd, so it follows vdd while high.
ven_state en_state 0 pwl(0 0 1.1m 0 1.100005m 1 1.15m 1 1.150005m 0 1.302m 0 1.302005m 1 2.58m 1 2.580005m 0 2.59m 0
+ 2.590005m 1)
ben en_drive 0 v = v(vdd) * v(en_state)
ren en_drive en 1k

* REFERENCE CURRENT
iref 0 iref 10u
rsource iref 0 100meg
csource iref 0 5p

* RANGE
* range_5u = 1 selects the 5 uA range. The core runs in the other range from 2.56 ms, with en
* high, for 20 us, and the control returns to range_5u at 2.582 ms, while en is low. The control
* comes from a buffer on vdd, so it follows vdd.
.param range_5u=0
vrange_state range_state 0 pwl(0 {range_5u} 2.56m {range_5u} 2.560005m {1 - range_5u} 2.582m {1 - range_5u}
+ 2.582005m {range_5u})
brange range_source 0 v = v(vdd) * v(range_state)
rrange range_source range 1k

* CONTROLS DELIVERING AT CODE 16
* The sequencer's outputs after done, from buffers on vdd, so a high control follows vdd.
rcal cal 0 1k
rdeliver deliver vdd 1k
raz az vdd 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rpark0 park0 vdd 1k
rpark1 park1 vdd 1k
rpark2 park2 vdd 1k
rpark3 park3 vdd 1k
rtrim0_0 trim0_0 0 1k
rtrim0_1 trim0_1 0 1k
rtrim0_2 trim0_2 0 1k
rtrim0_3 trim0_3 0 1k
rtrim0_4 trim0_4 vdd 1k
rtrim1_0 trim1_0 0 1k
rtrim1_1 trim1_1 0 1k
rtrim1_2 trim1_2 0 1k
rtrim1_3 trim1_3 0 1k
rtrim1_4 trim1_4 vdd 1k
rtrim2_0 trim2_0 0 1k
rtrim2_1 trim2_1 0 1k
rtrim2_2 trim2_2 0 1k
rtrim2_3 trim2_3 0 1k
rtrim2_4 trim2_4 vdd 1k
rtrim3_0 trim3_0 0 1k
rtrim3_1 trim3_1 0 1k
rtrim3_2 trim3_2 0 1k
rtrim3_3 trim3_3 0 1k
rtrim3_4 trim3_4 vdd 1k

* OUTPUTS HELD AT 0.6 V
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6
ccmp cmp 0 2f

xcore iref en cal deliver az range
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ sel0 sel1 sel2 sel3 park0 park1 park2 park3 cmp out0 out1 out2 out3 vdd 0 tismira_analog

* Gear integration: the trapezoidal rule rings point to point on vbnc, which has no bypass.
* A tight relative tolerance keeps the solver's own error well inside the 0.1% settling band.
.option method=gear reltol=1e-5

.control
set num_threads=1
save v(vdd) v(iref) i(vout0) i(vout1) i(vout2) i(vout3)
tran 10n 2.64m 0 0.2u
.endc

.include benches/measure/startup.spice
.end
