Startup measurement on branch currents with known exponential settling
* From each case start (1.1, 1.302, 2.5 and 2.59 ms) every output current falls from twice its
* final value with its own time constant, scaled by 1, 1.25, 0.9 and 0.7 in the four cases, so it
* stays outside 0.1% for tau * ln(1000). Before the fourth case the outputs run at a quarter of
* their value from 2.56 ms (the other range) and at zero from 2.58 ms (en low). Branch 2 in the
* second case is the slowest, at 1 us, which gives settle_us = 6.908. The pin peaks at 1.25 V at
* the end of the first ramp, so pin_headroom_v = 1.8 - 1.25 = 0.55, and it stands 0.6 V above vdd
* while vdd is off.
vsupply vdd 0 pwl(0 0 1m 1.8 1.16m 1.8 1.17m 0 1.3m 0 1.302m 1.8 1.36m 1.8 1.37m 0 1.5m 0 2.5m 1.8)
bstart start 0 v = time >= 2.59m ? 2.59m : (time >= 2.5m ? 2.5m : (time >= 1.302m ? 1.302m : 1.1m))
bscale scale 0 v = time >= 2.59m ? 0.7 : (time >= 2.5m ? 0.9 : (time >= 1.302m ? 1.25 : 1))
bshare share 0 v = time >= 2.59m ? 1 : (time >= 2.58m ? 0 : (time >= 2.56m ? 0.25 : 1))
biref iref 0 v = time < 1.1m ? 1.25 * time / 1.1m : 0.6
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6
bout0 0 out0 i = time < 1.1m ? 0 : v(share) * 20.1u * (1 + exp(-(time - v(start)) / (0.3u * v(scale))))
bout1 0 out1 i = time < 1.1m ? 0 : v(share) * 19.7u * (1 + exp(-(time - v(start)) / (0.5u * v(scale))))
bout2 0 out2 i = time < 1.1m ? 0 : v(share) * 20.4u * (1 + exp(-(time - v(start)) / (0.8u * v(scale))))
bout3 0 out3 i = time < 1.1m ? 0 : v(share) * 19.9u * (1 + exp(-(time - v(start)) / (0.2u * v(scale))))
.control
tran 10n 2.64m 0 20n
.endc
.include benches/measure/startup.spice
.end
