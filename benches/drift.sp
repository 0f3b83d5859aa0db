Tismira output drift after trim, analog core with a DC trim search
.include benches/core_search.spice

* TEMPERATURE PROBE
* The measurement reads the corner's temperature from this node, to pick the other end.
btemperature temperature 0 v = temper

.control
set num_threads=1
.endc

.include benches/measure/trim_search.spice
.include benches/measure/drift.spice
.end
