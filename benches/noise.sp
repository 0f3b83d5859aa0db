Tismira output noise at code 15, analog core
.include benches/core_code15.spice

* OUTPUT CURRENT AS A VOLTAGE
* Each transresistance of 1 V/A turns an output current into a node that .noise can read.
hsense0 sense0 0 vout0 1
hsense1 sense1 0 vout1 1
hsense2 sense2 0 vout2 1
hsense3 sense3 0 vout3 1

.control
set num_threads=1
.endc

.include benches/measure/noise.spice
.end
