Headroom measurement on outputs with known knees
* Each branch sources 20 uA, flat up to its knee and falling by half per volt above it, so it
* has lost 1% of its current 20 mV above the knee. With knees at 1.4, 1.5, 1.45 and 1.55 V and
* vdd at 1.8 V the headrooms are 0.38, 0.28, 0.33 and 0.23 V, and headroom_v = 0.38.
vsupply vdd 0 1.8
vtop top 0 0.6
vout0 top out0 0
vout1 top out1 0
vout2 top out2 0
vout3 top out3 0
bout0 0 out0 i = 20u * (1 - 0.5 * max(0, v(out0) - 1.4))
bout1 0 out1 i = 20u * (1 - 0.5 * max(0, v(out1) - 1.5))
bout2 0 out2 i = 20u * (1 - 0.5 * max(0, v(out2) - 1.45))
bout3 0 out3 i = 20u * (1 - 0.5 * max(0, v(out3) - 1.55))
.include benches/measure/array_headroom.spice
.end
