.subckt tismira_biasgen iref vbnc vbp vbpc en range vdd vss

* EN INVERTER
XMI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives three switch gates
XMI2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FEEDERS ON VBN
* Each device from here to the vbnc replica alone sets a margin of all four branches, which
* calibration cannot see. The figures beside them are the largest move of any margin that 3 sigma
* of the device's threshold makes at the four corners, against a quarter of that margin. A group of
* equal fingers in one role counts with its total area, with the 5 uA section's copies in that range,
* and the 5 uA figure follows the 20 uA one.
XMF1 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=14 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19 $ 10 uA, a copy of the reference for half a branch; 3.9 mV of margin per mV, 3 sigma 1.7 mV against 12.5 mV; 5 uA: 1.1 mV against 22 mV
XMF2 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=7 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ 5 uA, L=7 tracks the reference within 1% and keeps its gate-drain capacitance off the pin; 3.9 mV per mV, 3 sigma 4.8 mV against 16 mV; 5 uA: 3.7 mV against 22 mV

* VBP LOW-VOLTAGE CASCODE DIODE
* The diode is half a branch, two fingers of the main mirror and nine trim units, so that it holds
* the branch's own mix of L=1 and L=5 devices and a trimmed output keeps its value over temperature.
* Nine units rather than eight put the codes near 15, because the feeder, with its drain at vbp,
* runs about 3% above the reference.
XMP1_0 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ main mirror finger; with XMP1_1, 4.2 mV of sink margin per mV through vbnc, 3 sigma 16.1 mV against 12.4 mV, 1.3 times the allowance; 5 uA: 5.3 mV against 22 mV
XMP1_1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
XMP1_U p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ nine W=2 L=5 trim units; 3 sigma 1.8 mV moves the calibration cascode 21 mV against 117 mV; 5 uA: 2 mV against 50 mV
XMP2 vbp vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2 uA/um like the array cascodes; 3 sigma 15.5 mV moves the sink cascode 7.7 mV against 67 mV; 5 uA: 2.1 mV against 93 mV

* VBPC REPLICA
* The mirror replica has the diode's mix at about 0.87 of its density, so its drain sits just
* under the knee, and the cascode replica adds the rest of the margin. Its L=1 part is two pairs of
* main mirror fingers in series, for four times the gate area at the same density.
XMP3_S0 p3_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=21.2 l=1 nf=2 ad=4.611 as=4.611 pd=32.67 ps=32.67 $ W=10.6 fingers re-centre the stack; 2.1 mV of margin per mV, 3 sigma 6 mV against 16 mV; 5 uA: 2.6 mV against 22 mV
XMP3_S1 p3 vbp p3_1 vdd sky130_fd_pr__pfet_01v8 w=21.2 l=1 nf=2 ad=4.611 as=4.611 pd=32.67 ps=32.67
XMP3_U p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=5 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61 $ eight units; 0.7 mV per mV, 3 sigma 1.4 mV against 16 mV; 5 uA: 0.7 mV against 22 mV
* The cascode replica is six equal L=0.25 devices in series, which keeps the cascode's short-channel
* threshold with 7.2 um2 of gate against 0.105 um2 for one minimum device. Each runs with a sixth of
* the drain bias and little of the short device's DIBL, so the stack needs W=4.8 rather than six
* times 0.42 to hold vbpc, and was centred for compliance at ss_hot.
XMP4_0 p4_1 vbpc p3 vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.25 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ bulk at vdd for the body effect; 0.8 mV of margin per mV, 3 sigma 5.8 mV against 16 mV; 5 uA: 5.2 mV against 22 mV
XMP4_1 p4_2 vbpc p4_1 vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.25 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMP4_2 p4_3 vbpc p4_2 vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.25 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMP4_3 p4_4 vbpc p4_3 vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.25 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMP4_4 p4_5 vbpc p4_4 vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.25 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMP4_5 vbpc vbpc p4_5 vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.25 ad=1.392 as=1.392 pd=10.18 ps=10.18

* VBNC REPLICA
* A quarter branch, 5.2 uA. vbnc moves the sink and reference diode margins by 2 to 4 mV for each
* mV of this replica's threshold, so its L=1 part is four groups of three fingers in series. The
* stack, deep in saturation, drifts against the diode with temperature, so twelve units rather
* than four carry the rest of the current, which keeps the output drift near its old value.
XMP5_S0 p5_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=28.5 l=1 nf=3 ad=5.51 as=5.51 pd=39.16 ps=39.16 $ W=9.5 fingers; 2.5 mV of margin per mV, 3 sigma 4.3 mV against 12.5 mV; 5 uA: 2.6 mV against 37 mV
XMP5_S1 p5_2 vbp p5_1 vdd sky130_fd_pr__pfet_01v8 w=28.5 l=1 nf=3 ad=5.51 as=5.51 pd=39.16 ps=39.16
XMP5_S2 p5_3 vbp p5_2 vdd sky130_fd_pr__pfet_01v8 w=28.5 l=1 nf=3 ad=5.51 as=5.51 pd=39.16 ps=39.16
XMP5_S3 vbnc vbp p5_3 vdd sky130_fd_pr__pfet_01v8 w=28.5 l=1 nf=3 ad=5.51 as=5.51 pd=39.16 ps=39.16
XMP5_U vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=5 nf=12 ad=3.77 as=3.77 pd=29.77 ps=29.77 $ twelve units; 2 mV per mV, 3 sigma 3.2 mV against 12.5 mV; 5 uA: 2.2 mV against 37 mV
XMN4 vbnc gn n3 vss sky130_fd_pr__nfet_01v8 w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ 2.8 uA/um against 0.5 in the reference cascode; 0.8 mV per mV, 3 sigma 6 mV against 12.5 mV
XMN4L vbnc gl n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the 5 uA range's diode, long for the 0.1 V more that n3 in triode needs; 0.8 mV per mV, 3 sigma 3.7 mV against 37 mV
XMN3 n3 iref vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=14 nf=5 ad=4.089 as=4.089 pd=29.94 ps=29.94 $ sets the reference margin; 2.7 mV per mV, 3 sigma 1.6 mV against 12.5 mV; 5 uA: 0.3 mV against 37 mV

* 5 UA SECTION
* A copy of the vbp diode, switched as the array's branches are, by its cascode gate between vdd
* and vbpc, so that p1b rests at vdd rather than floating while the section is off. A floating
* inner node stalled the solver at ff_hot. The copy of the vbpc replica's mirror is switched at its
* gates between vdd and vbp and shares the first section's nodes and cascode stack. The reference
* diode has doubled in the 5 uA range, so the feeders run at half current and every vbp-gated
* device at a quarter of its density. The shared stack then runs at half density and sets vbpc
* about 30 mV lower, because the main mirror at a quarter density needs about 5 kT/q of drain
* voltage rather than its vdsat.
* The vbnc replica keeps one section, so its PMOS runs at a quarter density while XMN3, at the
* reference's half density, can sink twice its current. n3 then sits in triode, and vbnc falls
* back within a microsecond after the start-up surge of the replica, where a balanced replica took
* 3 us. XMN4L takes XMN4's place in that range and is long, to keep vbnc and the reference margin.
XMP1B_0 p1b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ copies of XMP1
XMP1B_1 p1b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
XMP1B_U p1b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XMP2B vbp gc p1b vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of XMP2, so the diode's mirror keeps the array mirror's drain voltage
XMP3B_S0 p3_1 gb vdd vdd sky130_fd_pr__pfet_01v8 w=21.2 l=1 nf=2 ad=4.611 as=4.611 pd=32.67 ps=32.67 $ copies of XMP3
XMP3B_S1 p3 gb p3_1 vdd sky130_fd_pr__pfet_01v8 w=21.2 l=1 nf=2 ad=4.611 as=4.611 pd=32.67 ps=32.67
XMP3B_U p3 gb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=5 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61

* SECTION SWITCH
* vbp and vbpc sit 0.3 to 0.55 V above vss at ss_cold, where a PMOS alone can't pass them, so the
* switches are transmission gates. The gate switches of XMN4 and XMN4L pass vbnc near 0.9 V the same way.
XMR1 rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives five switch gates
XMR2 rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMG1 gb range vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W=2 for the replica copy's 1.2 pF of gate
XMG2 gb rangeb vbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG3 gb range vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the section off in the 20 uA range
XMG10 gc range vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one cascode gate
XMG11 gc rangeb vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG12 gc range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG4 gn rangeb vbnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a gate load only
XMG5 gn range vbnc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG6 gn range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG7 gl range vbnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG8 gl rangeb vbnc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG9 gl rangeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER-DOWN SWITCHES
XMS1 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 for low leakage on the lines when on
XMS2 vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5 n3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ n3 sits between three off devices in power-down, and floating it stalled the solver at ff_hot
XMS4 iref enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L=0.5 keeps its leakage off the pin

* PIN CLAMP
* While vbnc is low the clamp is a diode on the pin, whatever vdd is, so the pin
* can't run up while the loop is dead. MC2 has its well on the pin for this reason.
XMC1 iref cg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks 10 uA near 0.75 V, L=1 keeps its leakage at 0.2 nA
XMC2 cg vbnc iref iref sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt so it conducts with vdd at 0 V
XMC3 cg vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the clamp holds until vbnc is well up

* START-UP PULL-DOWNS
* vbpc must fall with vbp, because the diode's cascode stays off while vbpc is high, and vbp then
* undershoots and recovers late.
XMK1 vbp cg vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ slews the vbp bypass while the clamp is on
XMK2 vbpc cg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of XMK1 for the vbpc bypass, wider undershoots vbpc

.ends tismira_biasgen
