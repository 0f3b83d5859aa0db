Tismira reference sink ratio at the trip point
.include cells/tismira_refsink.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref 0 iref_source 10u
rref iref_source 0 100meg
cref iref_source 0 5p
vpin iref_source iref 0

* CASCODE BIAS
* The vbnc replica of the bias generator, fed by a bench current in place of its PMOS source.
* In the 5 uA range the diode has doubled, so the replica runs at half current.
ibias vdd vbnc {5.2u / (1 + range_5u)}
XMN4 vbnc vbnc n3 0 sky130_fd_pr__nfet_01v8 w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMN3 n3 iref 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=14 nf=5 ad=4.089 as=4.089 pd=29.94 ps=29.94

* CONTROLS AND SENSE NODE
vcal cal_source 0 {vdd}
rcal cal_source cal 1k
vsense sense 0 0.65

* range_5u = 1 selects the 5 uA range.
.param range_5u=0
vrange range_source 0 {range_5u * vdd}
rrange range_source range 1k

xsink iref vbnc sense cal range vdd 0 tismira_refsink

.control
set num_threads=1
.endc

.include benches/measure/refsink_ratio.spice
.end
