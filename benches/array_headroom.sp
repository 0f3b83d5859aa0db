Tismira output array, headroom of every branch at code 16
.include cells/tismira_array.spice
.include cells/tismira_biasgen.spice
.include cells/tismira_refsink.spice

* SUPPLY
vsupply vdd 0 {vdd}

* BIAS
* The bias generator and the reference diode of the sink, as in the core, fed by the 10 uA
* reference through its source impedance; the sink itself is off with cal low.
iref 0 iref 10u
rref iref 0 100meg
cref iref 0 5p
ven en 0 {vdd}
vrange range 0 0
xbias iref vbnc vbp vbpc en range vdd 0 tismira_biasgen
xsink iref vbnc sink_drain 0 range vdd 0 tismira_refsink
vsink_drain sink_drain 0 0.65

* CONTROLS
* Delivering after calibration, with the half-LSB leg on, at code 16. Each control is a bench
* source through 1 kohm.
vdeliver deliver_source 0 {vdd}
rdeliver deliver_source deliver 1k
vcal cal_source 0 0
rcal cal_source cal 1k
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

* OUTPUTS
* One source takes all four out pins from 0.6 V towards vdd, each through its own ammeter, and
* d sits at the trip point.
vtop top 0 0.6
vout0 top out0 0
vout1 top out1 0
vout2 top out2 0
vout3 top out3 0
vd0 d0 0 0.65
vd1 d1 0 0.65
vd2 d2 0 0.65
vd3 d3 0 0.65

xarray vbp vbpc deliver cal trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ out0 out1 out2 out3 d0 d1 d2 d3 vdd 0 tismira_array

.control
set num_threads=1
.endc

.include benches/measure/array_headroom.spice
.end
