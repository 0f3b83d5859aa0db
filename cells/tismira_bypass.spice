.subckt tismira_bypass vbp vbpc vdd vss

* VBP
XCP1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 13 plates for 20.9 pF at cap low
XCP2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP3 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP4 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP5 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP6 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP7 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP8 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP9 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP10 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP11 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP12 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP13 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VBPC
XCC1 vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4 plates for 6.4 pF at cap low
XCC2 vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC3 vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC4 vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PARASITICS
* Estimates. The met3 plates sit on vdd over the substrate (0.012 fF/um2 over
* 17 plates of 31 um by 31 um), and the top-plate straps run over field oxide.
cw_plate vdd vss 196f
cw_vbp vbp vss 30f
cw_vbpc vbpc vss 15f

.ends tismira_bypass
