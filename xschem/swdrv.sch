v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swdrv: switch gate and S/D bias driver} -400 -140 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ON}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=PD}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=G}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=SB}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l8 lab=ONB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=ON}
C {devices/lab_pin.sym} 20 0 0 0 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNI W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l11 lab=ONB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l13 lab=ON}
C {devices/lab_pin.sym} 20 200 0 0 {name=l14 lab=VSS}
T {ONB: minimum inverter, 2:1 for equal edges} -60 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPG1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l16 lab=GENX}
C {devices/lab_pin.sym} 280 0 0 0 {name=l17 lab=ONB}
C {devices/lab_pin.sym} 320 0 0 0 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPG2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l19 lab=GENX}
C {devices/lab_pin.sym} 320 230 0 0 {name=l20 lab=GEN}
C {devices/lab_pin.sym} 280 200 0 0 {name=l21 lab=PD}
C {devices/lab_pin.sym} 320 200 0 0 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNG1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l23 lab=GEN}
C {devices/lab_pin.sym} 320 430 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 280 400 0 0 {name=l25 lab=ONB}
C {devices/lab_pin.sym} 320 400 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNG2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l27 lab=GEN}
C {devices/lab_pin.sym} 320 630 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 280 600 0 0 {name=l29 lab=PD}
C {devices/lab_pin.sym} 320 600 0 0 {name=l30 lab=VSS}
T {GEN = ON and not PD: NOR of ONB and PD, series pfets twice as wide} 240 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPGI W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 0 {name=l32 lab=GENB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l33 lab=GEN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNGI W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l35 lab=GENB}
C {devices/lab_pin.sym} 620 230 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l37 lab=GEN}
C {devices/lab_pin.sym} 620 200 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPB1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 920 30 0 0 {name=l40 lab=BENX}
C {devices/lab_pin.sym} 880 0 0 0 {name=l41 lab=ON}
C {devices/lab_pin.sym} 920 0 0 0 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPB2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l43 lab=BENX}
C {devices/lab_pin.sym} 920 230 0 0 {name=l44 lab=BEN}
C {devices/lab_pin.sym} 880 200 0 0 {name=l45 lab=PD}
C {devices/lab_pin.sym} 920 200 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MNB1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l47 lab=BEN}
C {devices/lab_pin.sym} 920 430 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 880 400 0 0 {name=l49 lab=ON}
C {devices/lab_pin.sym} 920 400 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MNB2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l51 lab=BEN}
C {devices/lab_pin.sym} 920 630 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 880 600 0 0 {name=l53 lab=PD}
C {devices/lab_pin.sym} 920 600 0 0 {name=l54 lab=VSS}
T {BEN = not ON and not PD: S/D bias on only in the off state} 840 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPBI W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l56 lab=BENB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l57 lab=BEN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNBI W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l59 lab=BENB}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l61 lab=BEN}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPON W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l64 lab=GT}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l65 lab=GENB}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l66 lab=VDD}
T {gate divider switch: about 1 kohm, part of the top leg} -60 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=RGT W=0.35 L=4.56 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 300 970 0 0 {name=l67 lab=GT}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l68 lab=G}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l69 lab=VSS}
T {top leg 5.5 kohm} 240 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=RGB W=0.35 L=54.8 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 0 {name=l70 lab=G}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l72 lab=VSS}
T {bottom leg 55.5 kohm: G is 0.89 VDD, 1.77 V at 1.98 V, because the on-state RF ripple adds about 60 mV to the gate-source peak under the 1.85 V limit; 29 uA, 5 kohm out} 540 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MNOFF W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l73 lab=G}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l75 lab=GENB}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l76 lab=VSS}
T {gate pull-down when off or in PD} 840 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPEN W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l78 lab=NTOP}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l79 lab=BENB}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l80 lab=VDD}
T {wide, so its 0.3 kohm barely skews the divider} -60 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 1400 0 0 {name=RBT W=0.35 L=22.25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l81 lab=NTOP}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l82 lab=SB}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1400 0 0 {name=RBB W=0.35 L=18.03 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l84 lab=SB}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l85 lab=NBOT}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l86 lab=VSS}
T {23.1 and 18.9 kohm: SB = 0.45 VDD, 42 uA at tt, only in the off state. SB sits 0.05 VDD under the middle because the upper device of an off stack carries 55% of the swing, and its gate-drain peak sets the limit; the gate-source peak keeps 0.4 V of margin to turn-on. 10.4 kohm out, so SB settles in a few us into 120 pF of blocking MIM behind the 20 kohm S/D resistors} 390 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MNEN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l87 lab=NBOT}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l89 lab=BEN}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MNSB W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l91 lab=SB}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l93 lab=BENB}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l94 lab=VSS}
T {S/D to 0 V when on or in PD} 1140 1450 0 0 0.15 0.15 {}
