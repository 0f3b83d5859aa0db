Comparator autozero loop stability
.include cells/tismira_comparator.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vaz az_drive vss {vdd}
Raz az_drive az 1k
Vcal cal_drive vss {vdd}
Rcal cal_drive cal 1k

* PMOS BIAS LINE
Iunit vbp vss 0.2u
XMunit vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cbypass vbp vdd 20p

* BRANCH UNDER TEST
Ibranch pgate vss 20u
XMbr_ref bref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMbr_refc pgate pcas bref vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vpcas pgate pcas 0.3
Cpgate pgate vdd 10p
XMbr bmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMbr_c sense pcas bmid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* REFERENCE SINK
Isink vdd ngate 20u
XMsk_refc ngate ncas sref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk_ref sref ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vncas ncas ngate 0.3
Cngate ngate vss 1p
XMsk_c sense ncas smid vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk smid ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPARATOR AND ITS LOAD
Xcmp sense feedback az cal cmp vbp vdd vss tismira_comparator
Cinv cmp vss 2f

* LOOP BREAK
Vinject feedback sense dc 0 ac 0
Iinject vss sense dc 0 ac 0

.control
set num_threads=1
.endc

.include benches/measure/stability.spice
.end
