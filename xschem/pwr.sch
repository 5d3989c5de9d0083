v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pwr: cascode power stage} -400 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=G}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VC}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=800 L=0.15 nf=160 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=MID}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {160 x 5 um: 12 mA quiescent at 15 uA/um; 120 mA peaks with the gate under 1.3 V} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=M2 W=600 L=0.5 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=D}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=CG}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=MID}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M3 W=600 L=0.5 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=D}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=CG}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=MID}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=M4 W=600 L=0.5 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l30 lab=D}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l31 lab=CG}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l32 lab=MID}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 0 0 0 {name=M5 W=600 L=0.5 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l34 lab=D}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l35 lab=CG}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l36 lab=MID}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l37 lab=VSS}
T {top: 2400 um as four 600 um quarters (the kit's bins stop near 1010 um); wide, so that its 1/gm keeps the mid node's swing near 0.35 V at compression; takes the drain swing to 6 V} 440 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=R1 W=1.41 L=3.1 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 lab=VC}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l14 lab=CG}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l15 lab=VSS}
T {VCASC feed, 1 kohm: keeps RF off the bias line, 20 ns with C1} 1040 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l100 lab=CG}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l101 lab=CR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 0 0 0 {name=C2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l102 lab=CG}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l103 lab=CR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 0 0 0 {name=C3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -30 0 0 {name=l104 lab=CG}
C {devices/lab_pin.sym} 1640 30 0 0 {name=l105 lab=CR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 0 0 0 {name=C4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l106 lab=CG}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l107 lab=CR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 0 0 0 {name=C5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -30 0 0 {name=l108 lab=CG}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l109 lab=CR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l110 lab=CG}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l111 lab=CR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 0 0 0 {name=C7 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l112 lab=CG}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l113 lab=CR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 0 0 0 {name=C8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l114 lab=CG}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l115 lab=CR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 0 0 0 {name=C9 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -30 0 0 {name=l116 lab=CG}
C {devices/lab_pin.sym} 2360 30 0 0 {name=l117 lab=CR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 0 0 0 {name=C10 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -30 0 0 {name=l118 lab=CG}
C {devices/lab_pin.sym} 2480 30 0 0 {name=l119 lab=CR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C11 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l120 lab=CG}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l121 lab=CR}
T {20 pF RF short of the cascode gate: 11 units of 30 x 30 um, the largest that the kit's generator draws} 1340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 250 0 0 {name=R2 W=5.73 L=0.52 mult=24 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 200 220 0 0 {name=l18 lab=CR}
C {devices/lab_pin.sym} 200 280 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 180 250 0 0 {name=l20 lab=VSS}
T {24 in parallel, about 5 ohm: damps C1 against its wiring so that the gate stays resistive; L 0.52 um, because the generator draws the body 0.16 um shorter than L and the body must be at least 0.35 um} 140 300 0 0 0.15 0.15 {}
