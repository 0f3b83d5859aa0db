* Analog core for a DC trim search: every control is a bench source through 1 kohm, which
* benches/measure/trim_search.spice sets, and the outputs are held at 0.6 V.
.include cells/tismira_analog.spice
.include cells/tismira_biasgen.spice
.include cells/tismira_refsink.spice
.include cells/tismira_bypass.spice
.include cells/tismira_array.spice
.include cells/tismira_steer.spice
.include cells/tismira_comparator.spice

* Every operating point of the search needs gmin stepping from the start, so the first plain
* Newton attempt is skipped; it saved a fifth of the compliance run with the same figures.
.option noopiter

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 100meg
cref iref 0 5p

* CONTROLS
* Each control is a bench source through 1 kohm, which the trim search sets.
ven en_source 0 {vdd}
ren en_source en 1k
vcal cal_source 0 {vdd}
rcal cal_source cal 1k
vdeliver deliver_source 0 0
rdeliver deliver_source deliver 1k
vaz az_source 0 0
raz az_source az 1k
vsel0 sel0_source 0 0
rsel0 sel0_source sel0 1k
vsel1 sel1_source 0 0
rsel1 sel1_source sel1 1k
vsel2 sel2_source 0 0
rsel2 sel2_source sel2 1k
vsel3 sel3_source 0 0
rsel3 sel3_source sel3 1k
vpark0 park0_source 0 {vdd}
rpark0 park0_source park0 1k
vpark1 park1_source 0 {vdd}
rpark1 park1_source park1 1k
vpark2 park2_source 0 {vdd}
rpark2 park2_source park2 1k
vpark3 park3_source 0 {vdd}
rpark3 park3_source park3 1k
vtrim00 trim0_0_source 0 0
rtrim00 trim0_0_source trim0_0 1k
vtrim01 trim0_1_source 0 0
rtrim01 trim0_1_source trim0_1 1k
vtrim02 trim0_2_source 0 0
rtrim02 trim0_2_source trim0_2 1k
vtrim03 trim0_3_source 0 0
rtrim03 trim0_3_source trim0_3 1k
vtrim04 trim0_4_source 0 {vdd}
rtrim04 trim0_4_source trim0_4 1k
vtrim10 trim1_0_source 0 0
rtrim10 trim1_0_source trim1_0 1k
vtrim11 trim1_1_source 0 0
rtrim11 trim1_1_source trim1_1 1k
vtrim12 trim1_2_source 0 0
rtrim12 trim1_2_source trim1_2 1k
vtrim13 trim1_3_source 0 0
rtrim13 trim1_3_source trim1_3 1k
vtrim14 trim1_4_source 0 {vdd}
rtrim14 trim1_4_source trim1_4 1k
vtrim20 trim2_0_source 0 0
rtrim20 trim2_0_source trim2_0 1k
vtrim21 trim2_1_source 0 0
rtrim21 trim2_1_source trim2_1 1k
vtrim22 trim2_2_source 0 0
rtrim22 trim2_2_source trim2_2 1k
vtrim23 trim2_3_source 0 0
rtrim23 trim2_3_source trim2_3 1k
vtrim24 trim2_4_source 0 {vdd}
rtrim24 trim2_4_source trim2_4 1k
vtrim30 trim3_0_source 0 0
rtrim30 trim3_0_source trim3_0 1k
vtrim31 trim3_1_source 0 0
rtrim31 trim3_1_source trim3_1 1k
vtrim32 trim3_2_source 0 0
rtrim32 trim3_2_source trim3_2 1k
vtrim33 trim3_3_source 0 0
rtrim33 trim3_3_source trim3_3 1k
vtrim34 trim3_4_source 0 {vdd}
rtrim34 trim3_4_source trim3_4 1k

* RANGE
* range_5u = 1 selects the 5 uA range.
.param range_5u=0
vrange range_source 0 {range_5u * vdd}
rrange range_source range 1k

* OUTPUTS AND LOADS
vout0 out0 0 dc 0.6 pwl(0 0.6 1m 0.6)
vout1 out1 0 dc 0.6 pwl(0 0.6 1m 0.6)
vout2 out2 0 dc 0.6 pwl(0 0.6 1m 0.6)
vout3 out3 0 dc 0.6 pwl(0 0.6 1m 0.6)
ccmp cmp 0 2f

xcore iref en cal deliver az range
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ sel0 sel1 sel2 sel3 park0 park1 park2 park3 cmp out0 out1 out2 out3 vdd 0 tismira_analog
