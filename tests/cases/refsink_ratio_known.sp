Ratio measurement on a sink with a known ratio
* With the range pin low the sink copies 2.01 times the current that enters the pin, so
* ratio_error_pct = 0.5.
vsupply vdd 0 1.8
vrange range 0 0
iref 0 iref_source 10u
rref iref_source 0 100meg
vpin iref_source iref 0
rdiode iref 0 60k
vsense sense 0 0.65
fsink sense 0 vpin 2.01
.include benches/measure/refsink_ratio.spice
.end
