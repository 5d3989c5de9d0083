* omn: output match
* The drain sees about 36 ohm at 915 MHz (bank on) and 1750 MHz (bank off), with 0.56 pF of
* device and wiring at the drain; the loss is about 0.7 dB in both bands with coils of Q 10.
.subckt omn D RFOUT BK VDDPA VSSPA
* feed coil, 9 nH: 3.4 ohm of DC resistance
XLF VDDPA D coil ind=9n
* drain tank, 0.51 pF in series with 4.05 nH
* It resonates at 3.5 GHz, so band 1's second harmonic is shorted at the drain. A plain MIM left
* about 100 ohm there, and the harmonic's peaks took 1.5 dB of band 1's compression point.
XCT D nt sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
XLT nt VSSPA coil ind=4.05n
* series coil, 2.95 nH, and DC block, 20 pF
XLS D n1 coil ind=2.95n
XCB n1 RFOUT sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
* port trap at 3.5 GHz, 0.82 pF with 2.51 nH: part of the fixed port capacitance
XCP RFOUT np sky130_fd_pr__cap_mim_m3_1 W=20.2 L=20.2 MF=1 m=1
XLP np VSSPA coil ind=2.51n
* band-0 branch coil, 4.98 nH: series-resonant with the bank's 1.52 pF at 1830 MHz
XLB RFOUT BK coil ind=4.98n
.ends omn
