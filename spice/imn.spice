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
XSW nb1 nb2 CTL SB VDD VSS pw dnw sw
* the switch's well junctions: p-well to deep n-well, and substrate to deep n-well
* This switch is never drawn, so both junctions stay here at the wells' area and perimeter.
XJPW pw dnw sw_pw2dn area=694 perim=105
XJDN VSS dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=921 perim=121
XCBG nb2 VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
* gate shunt, 90 ohm to the AC ground GB: sets the input near 50 ohm and damps the driver
XRSH G GB VSS sky130_fd_pr__res_high_po W=5.73 L=1.96 mult=2 m=2
.ends imn
