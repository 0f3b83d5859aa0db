Tismira outputs over temperature after a trim at the corner's temperature, analog core
.include benches/core_search.spice

.control
set num_threads=1
.endc

.include benches/measure/trim_search.spice
.include benches/measure/temperature.spice
.end
