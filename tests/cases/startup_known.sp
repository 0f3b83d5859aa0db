Startup measurement on bias lines with known exponential settling
* After each phase start (1.1, 1.2 and 2.4 ms) every line falls from twice its final value
* with its own time constant, so it reaches 1% after tau * ln(100). vbnc is the slowest, at
* 0.8 us, which gives settle_us = 3.684. The pin peaks at 1.25 V against a final vdd of 1.8 V.
vsupply vdd 0 pwl(0 0 1m 1.8 1.25m 1.8 1.26m 0 1.4m 0 2.4m 1.8)
bstart start 0 v = time >= 2.4m ? 2.4m : (time >= 1.2m ? 1.2m : 1.1m)
biref iref 0 v = time < 1.1m ? 1.25 * time / 1.1m : 0.7 * (1 + 0.5 * exp(-(time - v(start)) / 0.3u))
bvbnc vbnc 0 v = time < 1.1m ? 0 : 1.0 * (1 + exp(-(time - v(start)) / 0.8u))
bvbp vbp 0 v = time < 1.1m ? 0 : 0.8 * (1 + exp(-(time - v(start)) / 0.5u))
bvbpc vbpc 0 v = time < 1.1m ? 0 : 0.4 * (1 + exp(-(time - v(start)) / 0.2u))
.control
tran 10n 2.45m 0 20n
.endc
.include benches/measure/startup.spice
.end
