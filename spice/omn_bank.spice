* omn_bank: switched band-0 branch
* Each switch's p-well and deep n-well are ports: omn_branch adds their junction, and the layout
* labels them on metal.
.subckt omn_bank BK CTL SB VDD VSSPA PW1 DNW1 PW2 DNW2
* branch MIM, 1.92 pF in two units of 21.73 um: reads 2.55 pF at 915 MHz with the coil in omn
XCB1 BK n1 sky130_fd_pr__cap_mim_m3_1 W=21.73 L=21.73 MF=1 m=1
XCB2 BK n1 sky130_fd_pr__cap_mim_m3_1 W=21.73 L=21.73 MF=1 m=1
* two equal switches, so that the off stack shares the port swing evenly
XS1 n1 n2 CTL SB VDD VSSPA PW1 DNW1 sw
XS2 n2 n3 CTL SB VDD VSSPA PW2 DNW2 sw
* blocking MIM, 20 pF in 11 units of 30 um: lets the stack hold its own bias
XCG1 n3 VSSPA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCG2 n3 VSSPA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCG3 n3 VSSPA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCG4 n3 VSSPA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCG5 n3 VSSPA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCG6 n3 VSSPA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCG7 n3 VSSPA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCG8 n3 VSSPA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCG9 n3 VSSPA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCG10 n3 VSSPA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCG11 n3 VSSPA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends omn_bank
