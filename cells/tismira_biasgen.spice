.subckt tismira_biasgen iref vbnc vbp vbpc en vdd vss

* EN INVERTER
XMI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives two switch gates
XMI2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FEEDERS ON VBN
XMF1 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=14 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 $ 8 uA, fingers and L of the reference
XMF2 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=12 l=4.2 nf=3 ad=2.32 as=2.32 pd=14.9 ps=14.9 $ 10 uA, short L keeps its gate-drain capacitance to vbpc off the pin

* VBP LOW-VOLTAGE CASCODE DIODE
XMP1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=82 l=5 nf=41 ad=12.18 as=12.18 pd=96.18 ps=96.18 $ 2 um fingers track the W=2 L=5 trim unit
XMP2 vbp vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA/um like the array cascodes

* VBPC REPLICA
* The mirror replica runs about 3% below the mirror's density, so its drain sits
* just under saturation, and the narrow cascode replica adds the rest of the margin.
XMP3 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=114 l=5 nf=57 ad=16.82 as=16.82 pd=132.8 ps=132.8 $ 57 fingers set the mirror margin
XMP4 vbpc vbpc p3 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.25 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 12 uA/um for 68 to 108 mV of mirror margin, bulk at vdd for the body effect

* VBNC REPLICA
XMP5 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=5 nf=20 ad=6.09 as=6.09 pd=48.09 ps=48.09 $ 4 uA
XMN4 vbnc vbnc n3 vss sky130_fd_pr__nfet_01v8 w=1.45 l=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ 2.8 uA/um against 0.5 in the reference cascode
XMN3 n3 iref vss vss sky130_fd_pr__nfet_01v8 w=18.4 l=14 nf=4 ad=3.335 as=3.335 pd=24.45 ps=24.45 $ sets the reference margin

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

* START-UP PULL-DOWN
XMK1 vbp cg vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ slews the vbp bypass while the clamp is on

.ends tismira_biasgen
