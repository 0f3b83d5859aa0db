Ratio measurement on a sink with a known ratio
* The sink copies 2.01 times the current that enters the pin, so ratio_error_pct = 0.5.
vsupply vdd 0 1.8
iref 0 iref_source 10u
rref iref_source 0 100meg
vpin iref_source iref 0
rdiode iref 0 60k
vsense sense 0 0.65
fsink sense 0 vpin 2.01
.include benches/measure/refsink_ratio.spice
.end
