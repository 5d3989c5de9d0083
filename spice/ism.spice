* ism: fixed interstage
.subckt ism D1 G2 VDRV VGP VSS VSSPA
* driver load coil to VDRV, 10 nH: resonates with the power-stage input near 1.27 GHz
XL1 D1 VDRV coil ind=10n
* local decoupling of the coil's cold end, 20 pF: returns the driver's RF current here rather than
* through the VDRV follower and the VDD lead
XCD VDRV VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
* damping across the coil, 150 ohm: Q near 1, so both bands pass
XRD D1 VDRV VSS sky130_fd_pr__res_high_po W=5.73 L=1.43 mult=1 m=1
* DC block, 10 pF
XCB D1 G2 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
* gate shunt, 300 ohm to an AC ground on VSSPA, for stability
XRG G2 gp VSSPA sky130_fd_pr__res_high_po W=2.85 L=1.42 mult=1 m=1
XCG gp VSSPA sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
* gate feed from the bias, 5 kohm: 50 ns with XCG
XRF VGP gp VSSPA sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1 m=1
.ends ism
