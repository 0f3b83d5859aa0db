.subckt tismira_analog iref en cal deliver az trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ sel0 sel1 sel2 sel3 park0 park1 park2 park3 cmp out0 out1 out2 out3 vdd vss

* BIAS
xbias iref vbnc vbp vbpc en vdd vss tismira_biasgen
xsink iref vbnc sense cal vdd vss tismira_refsink
xbypass vbp vbpc vdd vss tismira_bypass

* OUTPUTS
xarray vbp vbpc deliver cal trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ out0 out1 out2 out3 d0 d1 d2 d3 vdd vss tismira_array
xsteer d0 d1 d2 d3 sense sel0 sel1 sel2 sel3 park0 park1 park2 park3 vdd vss tismira_steer

* COMPARATOR
* The autozero switch closes its loop through the sense node at this level.
xcomparator sense sense az cal cmp vbp vdd vss tismira_comparator

* WIRING ESTIMATES
cw_sense sense vss 15f    $ sense route from the steer gates to the sink and comparator
cw_vbnc vbnc vss 10f      $ vbnc route to the refsink cascodes
cw_iref iref vss 20f      $ iref pin route and pad side
.ends tismira_analog
