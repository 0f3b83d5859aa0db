.subckt tismira_biasgen iref vbnc vbp vbpc en vdd vss

* EN INVERTER
XMI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives two switch gates
XMI2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FEEDERS ON VBN
XMF1 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=14 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19 $ 10 uA, a copy of the reference for half a branch
XMF2 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=7 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ 5 uA, L=7 tracks the reference within 1% and keeps its gate-drain capacitance off the pin

* VBP LOW-VOLTAGE CASCODE DIODE
* The diode is half a branch, two fingers of the main mirror and nine trim units, so that it holds
* the branch's own mix of L=1 and L=5 devices and a trimmed output keeps its value over temperature.
* Nine units rather than eight put the codes near 15, because the feeder, with its drain at vbp,
* runs about 3% above the reference.
XMP1_0 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ main mirror finger
XMP1_1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
XMP1_U p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ nine W=2 L=5 trim units
XMP2 vbp vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2 uA/um like the array cascodes

* VBPC REPLICA
* The mirror replica has the diode's mix at about 0.87 of its density, so its drain sits just
* under the knee, and the narrow cascode replica adds the rest of the margin.
XMP3_0 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ main mirror finger
XMP3_U p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=5 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61 $ eight units for 74 to 107 mV of mirror margin
XMP4 vbpc vbpc p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 12 uA/um, bulk at vdd for the body effect

* VBNC REPLICA
XMP5_0 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ a quarter branch, 5.2 uA
XMP5_U vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45
XMN4 vbnc vbnc n3 vss sky130_fd_pr__nfet_01v8 w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ 2.8 uA/um against 0.5 in the reference cascode
XMN3 n3 iref vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=14 nf=5 ad=4.089 as=4.089 pd=29.94 ps=29.94 $ sets the reference margin

* POWER-DOWN SWITCHES
XMS1 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 for low leakage on the lines when on
XMS2 vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
