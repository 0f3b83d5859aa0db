Delivery measurement on four ideal branches
* Each branch sources its own current into a pin held at 0.6 V, but only with cal low, deliver
* high and, for branch 3, az high, so a control left as the search had it shows as a wrong current.
vsupply vdd 0 1.8
vcal cal 0 1.8
vdeliver deliver 0 0
vaz az 0 0
b0 0 out0 i = 20.1u * v(deliver) / 1.8 * (1.8 - v(cal)) / 1.8
b1 0 out1 i = 19.9u * v(deliver) / 1.8 * (1.8 - v(cal)) / 1.8
b2 0 out2 i = 5.0u * v(deliver) / 1.8 * (1.8 - v(cal)) / 1.8
b3 0 out3 i = 40u * v(deliver) / 1.8 * (1.8 - v(cal)) / 1.8 * v(az) / 1.8
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6

.control
set num_threads=1
op
let supply_level = v(vdd)
setplot const
let high = op1.supply_level
let codes = vector(4) * 0 + 15
.endc

.include benches/measure/delivery.spice
.end
