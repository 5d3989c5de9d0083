* omn: output match
* The drain sees about 33 ohm at 915 MHz (bank on) and 1750 MHz (bank off), with 1.04 pF of
* device and wiring at the drain; the loss is about 0.8 dB in both bands with coils of Q 10.
.subckt omn D RFOUT BK VDDPA VSSPA
* feed coil, 7 nH: 2.6 ohm of DC resistance
XLF VDDPA D coil ind=7n
* drain tank, 0.32 pF in series with 6.5 nH
* It resonates at 3.5 GHz, so band 1's second harmonic is shorted at the drain. A plain MIM left
* about 100 ohm there, and the harmonic's peaks took 1.5 dB of band 1's compression point.
XCT D nt sky130_fd_pr__cap_mim_m3_1 W=12.5 L=12.5 MF=1 m=1
XLT nt VSSPA coil ind=6.5n
* series coil, 2.91 nH, and DC block, 20 pF
XLS D n1 coil ind=2.91n
XCB n1 RFOUT sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
* port trap at 3.5 GHz, 0.92 pF with 2.25 nH: part of the fixed port capacitance
XCP RFOUT np sky130_fd_pr__cap_mim_m3_1 W=21.3 L=21.3 MF=1 m=1
XLP np VSSPA coil ind=2.25n
* band-0 branch coil, 3.95 nH: series-resonant with the bank's 1.91 pF at 1830 MHz
XLB RFOUT BK coil ind=3.95n
.ends omn
