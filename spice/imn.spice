* imn: switched input match
.subckt imn RFIN G GB CTL SB VDD VSS
* DC block, 10 pF
XCB RFIN n1 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
* series coil of the L-section, shared by both bands
XL1 n1 G coil ind=6.7n
* fixed shunt MIM at the gate, 0.5 pF
XCF G VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
* band-0 branch: 0.74 pF more shunt C when on
XCBR G nb1 sky130_fd_pr__cap_mim_m3_1 W=19.1 L=19.1 MF=1 m=1
XSW nb1 nb2 CTL SB VDD VSS sw
XCBG nb2 VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
* gate shunt, 90 ohm to the AC ground GB: sets the input near 50 ohm and damps the driver
XRSH G GB VSS sky130_fd_pr__res_high_po W=5.73 L=1.96 mult=2 m=2
.ends imn
