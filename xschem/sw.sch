v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw: deep n-well RF switch} -400 -140 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=S}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=G}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=SB}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=PW}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=DNW}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=550 L=0.15 nf=110 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l0D lab=D}
C {devices/lab_pin.sym} 180 0 0 0 {name=l0G lab=GI}
C {devices/lab_pin.sym} 220 30 0 0 {name=l0S lab=S}
C {devices/lab_pin.sym} 220 0 0 0 {name=l0B lab=PW}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M2 W=550 L=0.15 nf=110 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l8D lab=D}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l8G lab=GI}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l8S lab=S}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l8B lab=PW}
T {1100 um in all, two halves of 110 fingers of 5 um (the kit's bins stop at W = 1010 um an instance); 4 rows of 55 fingers in one p-well. A stacked pair reads 1.85 ohm on at a 1.61 V gate and 0.19 pF off} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RG W=0.35 L=19 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l1P lab=G}
C {devices/lab_pin.sym} 500 30 0 0 {name=l1M lab=GI}
C {devices/lab_pin.sym} 480 0 0 0 {name=l1B lab=VSS}
T {gate feed, 20 kohm: about 40 ns with the 2 pF gate when on, and 30 times the off gate reactance at 915 MHz, so the gate floats at RF} 440 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RD W=0.35 L=19 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l2P lab=D}
C {devices/lab_pin.sym} 800 30 0 0 {name=l2M lab=SB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l2B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RS W=0.35 L=19 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l3P lab=S}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l3M lab=SB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l3B lab=VSS}
T {balanced S/D bias, two equal 20 kohm: an RF open beside the off device (Q above 60 at 1750 MHz) and 400 ns into a 20 pF blocking MIM} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=RB W=0.35 L=19 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 200 270 0 0 {name=l4P lab=PW}
C {devices/lab_pin.sym} 200 330 0 0 {name=l4M lab=VSS}
C {devices/lab_pin.sym} 180 300 0 0 {name=l4B lab=VSS}
T {body float, 20 kohm: 40 times the junction reactance at 915 MHz, so the p-well follows the channel at RF} 140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 500 300 0 0 {name=RN W=0.35 L=19 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 0 {name=l5P lab=VDD}
C {devices/lab_pin.sym} 500 330 0 0 {name=l5M lab=DNW}
C {devices/lab_pin.sym} 480 300 0 0 {name=l5B lab=VSS}
T {deep n-well to VDD, 20 kohm: keeps both well junctions reverse biased and floats them at RF} 440 350 0 0 0.15 0.15 {}
T {PW and DNW are ports because Magic extracts neither well junction: the level above adds the p-well to deep n-well junction, and the extraction gives the deep n-well to substrate capacitance} 440 400 0 0 0.15 0.15 {}
