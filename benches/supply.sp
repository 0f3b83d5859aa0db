Tismira supply rejection at code 15, analog core
.include benches/core_code15.spice

.control
set num_threads=1
.endc

.include benches/measure/supply.spice
.end
