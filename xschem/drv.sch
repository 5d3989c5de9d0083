v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv: common-source driver} -400 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=G}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=GB}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VGD}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=120 L=0.15 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {24 x 5 um: 6 mA at 50 uA/um gives gm near 50 mS, S21 about 21 dB with the interstage} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R1 W=1.41 L=20.5 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l5 lab=VGD}
C {devices/lab_pin.sym} 500 30 0 0 {name=l6 lab=GB}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 lab=VSS}
T {gate feed, 5 kohm: keeps RF off the bias line} 440 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l8 lab=GB}
C {devices/lab_pin.sym} 800 30 0 0 {name=l9 lab=VSS}
T {10 pF AC ground for the shunt resistor in imn; 50 ns with R1} 740 50 0 0 0.15 0.15 {}
