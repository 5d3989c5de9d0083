* ism: fixed interstage
.subckt ism D1 G2 VDRV VGP VSS VSSPA
* driver load coil to VDRV, 10 nH: resonates with the power-stage input near 1.27 GHz
XL1 D1 VDRV coil ind=10n
* local decoupling of the coil's cold end, 60 pF: returns the driver's RF current here rather than
* through the VDRV follower and the VDD lead
XCD1 VDRV VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XCD2 VDRV VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XCD3 VDRV VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
* damping across the coil, 250 ohm: Q near 1.5, so both bands pass
* A lower value costs the driver linearity: its current swing for a given gate swing of the power
* stage rises, and the driver compressed 0.4 dB earlier at 150 ohm.
XRD D1 VDRV VSS sky130_fd_pr__res_high_po W=5.73 L=3.19 mult=1 m=1
* DC block, 10 pF
XCB D1 G2 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
* gate shunt, 500 ohm to an AC ground on VSSPA, for stability
XRG G2 gp VSSPA sky130_fd_pr__res_high_po W=2.85 L=3.17 mult=1 m=1
XCG gp VSSPA sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
* gate feed from the bias, 5 kohm: 50 ns with XCG
XRF VGP gp VSSPA sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1 m=1
.ends ism
