.subckt tismira_refsink iref vbnc sense cal vdd vss

* REFERENCE DIODE
XMR1 nr iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=14 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19 $ 560 um2 for 0.22% ratio error
XMR2 iref vbnc nr vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/um keeps its drop small below the trip point

* SINK OF 20 UA
XMK1 nk iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=14 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19 $ two copies of the reference set the 1:2 ratio
XMK2 nk iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=14 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19
XMK3 sense gk nk vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copies of the reference cascode
XMK4 sense gk nk vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* DUMMIES
XMD1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=40 l=14 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19 $ end dummies of the matched row
XMD2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=40 l=14 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19

* CAL SWITCH
XMI1 calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, gate loads only
XMI2 calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMW1 gk cal vbnc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, carries no DC current
XMW2 gk calb vbnc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW3 gk calb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tismira_refsink
