Tismira calibration, whole circuit with the digital supply aggressor
.include cells/tismira.spice
.include cells/tismira_analog.spice
.include cells/tismira_biasgen.spice
.include cells/tismira_refsink.spice
.include cells/tismira_bypass.spice
.include cells/tismira_array.spice
.include cells/tismira_steer.spice
.include cells/tismira_comparator.spice

* SUPPLY WITH AGGRESSOR
* Seeded uniform steps of up to 50 mV every 50 ns, and a 100 mV dip of 10 ns at each rising clock
* edge, behind 1 ohm and 1 nF so that the steps get edges of about 1 ns. aggressor scales both,
* and 0 gives a quiet supply.
* The steps start 25 ns off the 50 ns grid on which every edge of the bench lies. A step on an edge
* puts a second breakpoint about 1e-16 s away, and the attosecond time steps between the two
* stalled a quiet run at the reset release.
.param aggressor=1
vramp supply_ramp 0 pwl(0 0 2u {vdd})
vnoise supply_noise supply_ramp trrandom(1 50n 25n {0.05 * aggressor} 0)
vdip supply_source supply_noise pulse(0 {-0.1 * aggressor} 0.5u 1n 1n 8n 1u)
rsupply supply_source supply 1
csupply supply 0 1n
vidd supply vdd 0

* INPUTS THROUGH THEIR SOURCE IMPEDANCES
iref 0 iref 10u
rref iref 0 100meg
cref iref 0 5p
vclk clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 2u 0 2.005u {vdd})
ren en_source en 1k
* range_5u = 1 selects the 5 uA range. The pin is set at 1.9 us, in reset, after the supply ramp:
* its buffer crossing the bridge threshold on the ramp put a logic event where the analog solver
* then stepped back, which d_cosim's Icarus interface refuses as a time reversal (ss_cold).
.param range_5u=0
vrange range_source 0 pwl(0 0 1.9u 0 1.905u {range_5u * vdd})
rrange range_source range_5u 1k
vrst rst_source 0 pwl(0 0 2.2u 0 2.205u {vdd})
rrst rst_source rst_n 1k

* OUTPUT LOADS
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6
cout0 out0 0 1p
cout1 out1 0 1p
cout2 out2 0 1p
cout3 out3 0 1p
cdone done 0 5f

* KLU solves this circuit's matrix about a quarter faster than the default sparse solver, with
* the same figures.
.option klu

xdut iref clk rst_n en range_5u out0 out1 out2 out3 done code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4 vdd 0 tismira

.control
set num_threads=1
save v(done) v(rst_n) v(clk) v(range_5u) v(xdut.xcore.sense) i(vidd) i(vout0) i(vout1) i(vout2) i(vout3) code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4
tran 2n 75u 0 20n
.endc

.include benches/measure/calibrate.spice
.end
