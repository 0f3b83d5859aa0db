.subckt tismira_array_branch vbp vbpc deliver deliver_b cal cal_b trim_0 trim_1 trim_2 trim_3 trim_4 out d vdd vss

* MAIN MIRROR
* Four equal fingers, so that the four branches interleave in common centroid when drawn.
* The vbp diode and its replicas in the bias generator hold copies of this finger, so its size
* must change there too.
XMAIN_0 s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ 4 x 10.5 for 17 uA and a unit near 0.95% of the branch, L=1 keeps gate area on vbp small
XMAIN_1 s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
XMAIN_2 s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
XMAIN_3 s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58

* TRIM LEGS
* Every leg is built from repeated W=2 units, because a single wide device of the same area
* carries about 45% less current per unit of width in the kit's model (narrow-width effect).
XLEG0_0 leg0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of 0.2 uA, L=5 for matching

XLEG1_0 leg1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG1_1 leg1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XLEG2_0 leg2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG2_1 leg2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG2_2 leg2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG2_3 leg2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XLEG3_0 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG3_1 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG3_2 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG3_3 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG3_4 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG3_5 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG3_6 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG3_7 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XLEG4_0 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG4_1 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG4_2 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG4_3 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG4_4 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG4_5 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG4_6 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG4_7 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG4_8 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG4_9 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG4_10 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG4_11 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG4_12 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG4_13 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG4_14 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEG4_15 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XSW0 s trim_b0 leg0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch widths follow the leg current, for at most 10 mV
XSW1 s trim_b1 leg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW2 s trim_b2 leg2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSW3 s trim_b3 leg3 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XSW4 s trim_b4 leg4 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 7 mV at 3.2 uA, ss and 100 C

XIP0 trim_b0 trim_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch gate
XIN0 trim_b0 trim_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 trim_b1 trim_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN1 trim_b1 trim_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 trim_b2 trim_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN2 trim_b2 trim_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 trim_b3 trim_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN3 trim_b3 trim_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4 trim_b4 trim_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN4 trim_b4 trim_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HALF-LSB LEG
XHALFA half_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units in series give half a unit within 2%
XHALFB half vbp half_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWH s deliver_b half vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 0.1 uA

* CASCODES
* The output cascode is drawn as two fingers around one drain strip to halve the pin junction,
* and is written as one device with that shared drain's area.
XCOUT out gate_out s vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ about 3 fF from vdd to the pin
XCCAL d gate_cal s vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ same as the output cascode, so both see the same bias

* CASCODE GATE SWITCHES
XGON gate_out deliver vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a gate load only
XGOP gate_out deliver_b vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGOU gate_out deliver vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGCN gate_cal cal vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGCP gate_cal cal_b vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGCU gate_cal cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends

.subckt tismira_array vbp vbpc deliver cal trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 out0 out1 out2 out3 d0 d1 d2 d3 vdd vss

* SHARED CONTROL INVERTERS
XDIP deliver_b deliver vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives eight switch gates
XDIN deliver_b deliver vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCIP cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCIN cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BRANCHES
XB0 vbp vbpc deliver deliver_b cal cal_b trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 out0 d0 vdd vss tismira_array_branch
XB1 vbp vbpc deliver deliver_b cal cal_b trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 out1 d1 vdd vss tismira_array_branch
XB2 vbp vbpc deliver deliver_b cal cal_b trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 out2 d2 vdd vss tismira_array_branch
XB3 vbp vbpc deliver deliver_b cal cal_b trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 out3 d3 vdd vss tismira_array_branch

.ends
