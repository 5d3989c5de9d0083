* omn_bank: switched band-0 branch
.subckt omn_bank BK CTL SB VDD VSSPA
* branch MIM, 1.91 pF: reads 2.55 pF at 915 MHz with the coil in omn
XCB BK n1 sky130_fd_pr__cap_mim_m3_1 W=30.8 L=30.8 MF=1 m=1
* two equal switches, so that the off stack shares the port swing evenly
XS1 n1 n2 CTL SB VDD VSSPA sw
XS2 n2 n3 CTL SB VDD VSSPA sw
* blocking MIM, 20 pF: lets the stack hold its own bias
XCG n3 VSSPA sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
.ends omn_bank
