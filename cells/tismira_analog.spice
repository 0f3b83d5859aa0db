.subckt tismira_analog_open iref en cal deliver az range trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ sel0 sel1 sel2 sel3 park0 park1 park2 park3 cmp out0 out1 out2 out3 sense feedback vbnc vbp vbpc vdd vss

* BIAS
xbias iref vbnc vbp vbpc en range vdd vss tismira_biasgen
xsink iref vbnc sense cal range vdd vss tismira_refsink
xbypass vbp vbpc vdd vss tismira_bypass

* OUTPUTS
xarray vbp vbpc deliver cal trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ out0 out1 out2 out3 d0 d1 d2 d3 vdd vss tismira_array
xsteer d0 d1 d2 d3 sense sel0 sel1 sel2 sel3 park0 park1 park2 park3 vdd vss tismira_steer

* COMPARATOR
xcomparator sense feedback az cal range cmp vbp vdd vss tismira_comparator

* WIRING ESTIMATES
cw_sense sense vss 15f    $ sense route from the steer gates to the sink and comparator
cw_vbnc vbnc vss 10f      $ vbnc route to the refsink cascodes
cw_iref iref vss 20f      $ iref pin route and pad side
cw_out0 out0 vss 15f      $ output routes from the array's pins to the core's edge
cw_out1 out1 vss 15f
cw_out2 out2 vss 15f
cw_out3 out3 vss 15f
cw_d0 d0 vss 10f          $ branch drains from the array to the steer gates beside it
cw_d1 d1 vss 10f
cw_d2 d2 vss 10f
cw_d3 d3 vss 10f
.ends tismira_analog_open

.subckt tismira_analog iref en cal deliver az range trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ sel0 sel1 sel2 sel3 park0 park1 park2 park3 cmp out0 out1 out2 out3 vdd vss

* CLOSED CORE
* The autozero switch returns straight to the sense node. The bias lines and sense are named
* here so that benches probe them at this level.
xopen iref en cal deliver az range trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ sel0 sel1 sel2 sel3 park0 park1 park2 park3 cmp out0 out1 out2 out3 sense sense vbnc vbp vbpc vdd vss tismira_analog_open
.ends tismira_analog
