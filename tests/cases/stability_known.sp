Stability measurement on a two-pole loop with a known phase margin
* The loop from sense back to feedback has a gain of 100 with poles at 100 kHz and 20 MHz and
* holds sense at 0.6 V, so its phase margin follows from the two poles alone.
vmid mid 0 0.6
gstage a 0 sense mid 1m
rstage a 0 100k
cstage a 0 15.915p
ebuffer buffered 0 a 0 1
rpole buffered b 1k
cpole b 0 7.9577p
* The return drives feedback through 1 ohm, so the current injection has a finite path.
ereturn returned mid b 0 1
rreturn returned feedback 1
csense sense 0 10f
vinject feedback sense dc 0 ac 0
iinject 0 sense dc 0 ac 0
.include benches/measure/stability.spice
.end
