Compliance measurement on branches with known currents and output slopes
* Branch b gives base + 0.2 uA per code step, plus 0.1 uA with deliver high, and grows by a
* known share per volt on its output. With bases of 15.05, 16.9, 18.05 and 14.25 uA the search
* must end at codes 24, 15, 9 and 28; at code 16 the worst error is 12.25% (branch 3); over 0.3
* to 1.3 V branch 2 moves by 2% of its value at 0.6 V, the most of the four. The range node is
* low, so nominal_ua = 20. With the range node high and output_scale = 0.25 the outputs deliver a
* quarter of these currents, and every figure is the same against 5 uA.
.param output_scale=1
vsupply vdd 0 1.8
vrange range 0 0
ven en 0 1.8
vcal cal 0 1.8
vdeliver deliver 0 0
vaz az 0 0
vsel0 sel0 0 0
vpark0 park0 0 1.8
vsel1 sel1 0 0
vpark1 park1 0 1.8
vsel2 sel2 0 0
vpark2 park2 0 1.8
vsel3 sel3 0 0
vpark3 park3 0 1.8
vtrim00 trim0_0 0 0
vtrim01 trim0_1 0 0
vtrim02 trim0_2 0 0
vtrim03 trim0_3 0 0
vtrim04 trim0_4 0 1.8
vtrim10 trim1_0 0 0
vtrim11 trim1_1 0 0
vtrim12 trim1_2 0 0
vtrim13 trim1_3 0 0
vtrim14 trim1_4 0 1.8
vtrim20 trim2_0 0 0
vtrim21 trim2_1 0 0
vtrim22 trim2_2 0 0
vtrim23 trim2_3 0 0
vtrim24 trim2_4 0 1.8
vtrim30 trim3_0 0 0
vtrim31 trim3_1 0 0
vtrim32 trim3_2 0 0
vtrim33 trim3_3 0 0
vtrim34 trim3_4 0 1.8
bcurrent0 current0 0 v = 15.05u + 0.2u * (1*(v(trim0_0) > 0.9) + 2*(v(trim0_1) > 0.9) + 4*(v(trim0_2) > 0.9) + 8*(v(trim0_3) > 0.9) + 16*(v(trim0_4) > 0.9))
rcurrent0 current0 0 1meg
bcurrent1 current1 0 v = 16.9u + 0.2u * (1*(v(trim1_0) > 0.9) + 2*(v(trim1_1) > 0.9) + 4*(v(trim1_2) > 0.9) + 8*(v(trim1_3) > 0.9) + 16*(v(trim1_4) > 0.9))
rcurrent1 current1 0 1meg
bcurrent2 current2 0 v = 18.05u + 0.2u * (1*(v(trim2_0) > 0.9) + 2*(v(trim2_1) > 0.9) + 4*(v(trim2_2) > 0.9) + 8*(v(trim2_3) > 0.9) + 16*(v(trim2_4) > 0.9))
rcurrent2 current2 0 1meg
bcurrent3 current3 0 v = 14.25u + 0.2u * (1*(v(trim3_0) > 0.9) + 2*(v(trim3_1) > 0.9) + 4*(v(trim3_2) > 0.9) + 8*(v(trim3_3) > 0.9) + 16*(v(trim3_4) > 0.9))
rcurrent3 current3 0 1meg
bcmp cmp 0 v = 1.8 * ((v(sel0) > 0.9) * (v(current0) > 20u) + (v(sel1) > 0.9) * (v(current1) > 20u) + (v(sel2) > 0.9) * (v(current2) > 20u) + (v(sel3) > 0.9) * (v(current3) > 20u))
vout0 out0 0 dc 0.6 pwl(0 0.6 1m 0.6)
bout0 0 out0 i = output_scale * (v(deliver) > 0.9) * (v(current0) + 0.1u) * (1 + 0.01 * (v(out0) - 0.6))
vout1 out1 0 dc 0.6 pwl(0 0.6 1m 0.6)
bout1 0 out1 i = output_scale * (v(deliver) > 0.9) * (v(current1) + 0.1u) * (1 + 0.005 * (v(out1) - 0.6))
vout2 out2 0 dc 0.6 pwl(0 0.6 1m 0.6)
bout2 0 out2 i = output_scale * (v(deliver) > 0.9) * (v(current2) + 0.1u) * (1 + 0.02 * (v(out2) - 0.6))
vout3 out3 0 dc 0.6 pwl(0 0.6 1m 0.6)
bout3 0 out3 i = output_scale * (v(deliver) > 0.9) * (v(current3) + 0.1u) * (1 + 0.0 * (v(out3) - 0.6))
.include benches/measure/trim_search.spice
.include benches/measure/compliance.spice
.end
