.subckt tismira_refsink iref vbnc sense cal range vdd vss

* REFERENCE DIODE
XMR1 nr iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=14 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19 $ 560 um2 for 0.22% ratio error
XMR2 iref vbnc nr vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/um keeps its drop small below the trip point

* SINK
* Two equal halves of ten units. In the 20 uA range both sink into sense, for 1:2. In the 5 uA
* range the joining half leaves sense for the iref node through a cascode of its own, so the
* diode has 20 units and the sink 10, for 1:0.5. Only cascode gates are switched.
XMK1 nk iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=14 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19 $ a copy of the reference
XMK2 sense gk nk vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ a copy of the reference cascode
XMJ1 nj iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=14 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19 $ joining half, a copy of the reference
XMJ2 sense gs nj vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ to sense in the 20 uA range
XMJ3 iref gj nj vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ to the diode in the 5 uA range, so each cascode carries 5 uA there

* DUMMIES
XMD1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=40 l=14 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19 $ end dummies of the matched rows
XMD2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=40 l=14 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19

* CONTROL GATES
XMI1 calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, gate loads only
XMI2 calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI3 rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4 rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wide = cal and not range, as a NOR of calb and range
XMI5 wide_p calb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI6 wide range wide_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI7 wide calb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI8 wide range vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI9 wideb wide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI10 wideb wide vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CASCODE GATE SWITCHES
* Each gate is vbnc through a transmission gate or vss through an NMOS. None carries DC current.
XMW1 gk cal vbnc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, carries no DC current
XMW2 gk calb vbnc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW3 gk calb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4 gs wide vbnc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5 gs wideb vbnc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW6 gs wideb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW7 gj range vbnc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW8 gj rangeb vbnc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW9 gj rangeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tismira_refsink
