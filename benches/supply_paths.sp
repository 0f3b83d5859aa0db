Tismira supply rejection by path at code 15, analog core with its bias lines as ports
.include cells/tismira_analog.spice
.include cells/tismira_biasgen.spice
.include cells/tismira_refsink.spice
.include cells/tismira_bypass.spice
.include cells/tismira_array.spice
.include cells/tismira_steer.spice
.include cells/tismira_comparator.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 dc {vdd} ac 1
iref 0 iref 10u
rref iref 0 100meg
cref iref 0 5p

* RANGE
* range_5u = 1 selects the 5 uA range. The control comes from a buffer on vdd, so it follows vdd.
.param range_5u=0
erange range_source 0 vdd 0 {range_5u}
rrange range_source range 1k

* CONTROLS AFTER CALIBRATION AT CODE 15
* A high control comes from a buffer on vdd, so it is tied to vdd and follows it.
ren en vdd 1k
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
rtrim0_0 trim0_0 vdd 1k
rtrim0_1 trim0_1 vdd 1k
rtrim0_2 trim0_2 vdd 1k
rtrim0_3 trim0_3 vdd 1k
rtrim0_4 trim0_4 0 1k
rtrim1_0 trim1_0 vdd 1k
rtrim1_1 trim1_1 vdd 1k
rtrim1_2 trim1_2 vdd 1k
rtrim1_3 trim1_3 vdd 1k
rtrim1_4 trim1_4 0 1k
rtrim2_0 trim2_0 vdd 1k
rtrim2_1 trim2_1 vdd 1k
rtrim2_2 trim2_2 vdd 1k
rtrim2_3 trim2_3 vdd 1k
rtrim2_4 trim2_4 0 1k
rtrim3_0 trim3_0 vdd 1k
rtrim3_1 trim3_1 vdd 1k
rtrim3_2 trim3_2 vdd 1k
rtrim3_3 trim3_3 vdd 1k
rtrim3_4 trim3_4 0 1k

* OUTPUTS HELD AT 0.6 V
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6
ccmp cmp 0 2f

* BIAS LINE HOLDS
* Open for the first run, which is the supply bench's circuit. The measurement then sets each to
* 1 F, so that only the paths that bypass the bias lines are left.
chold_vbp vbp vdd 0
chold_vbpc vbpc vdd 0
chold_vbnc vbnc vdd 0

* The autozero switch returns straight to the sense node, as in tismira_analog.
xcore iref en cal deliver az range
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ sel0 sel1 sel2 sel3 park0 park1 park2 park3 cmp out0 out1 out2 out3 sense sense vbnc vbp vbpc vdd 0
+ tismira_analog_open

.control
set num_threads=1
.endc

.include benches/measure/supply_paths.spice
.end
