Tismira output compliance and spread, analog core with a DC trim search
.include benches/core_search.spice

.control
set num_threads=1
.endc

.include benches/measure/trim_search.spice
.include benches/measure/compliance.spice
.end
