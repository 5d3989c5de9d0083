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
C {sky130_fd_pr/diode.sym} 800 300 0 0 {name=D1 model=sw_pw2dn area=694 perim=105 spiceprefix=X format="@spiceprefix@name @pinlist sw_pw2dn area=@area perim=@perim"}
C {devices/lab_pin.sym} 800 330 0 0 {name=l6A lab=PW}
C {devices/lab_pin.sym} 800 270 0 0 {name=l6C lab=DNW}
T {p-well to deep n-well: the p-well around 4 rows of 55 fingers with taps, 26.2 x 26.5 um} 740 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 1000 300 0 0 {name=D2 model=model__parasitic__diode_ps2dn area=921 perim=121 spiceprefix=X}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l7A lab=VSS}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l7C lab=DNW}
T {substrate to deep n-well: the p-well plus a 2 um n-well ring, 30.2 x 30.5 um} 940 380 0 0 0.15 0.15 {}
C {devices/code_shown.sym} -400 500 0 0 {name=PW2DN only_toplevel=false value=".subckt sw_pw2dn a c area=1 perim=1
D1 a c sw_pw2dn_junction area='area' pj='perim'
.model sw_pw2dn_junction d level=3 tlevc=1 area=1e12
+ cj='sw_pw_dnw_cj*1e-12' mj=0.33982 pb=0.58758 cjsw='3.743e-10*1e-6*sw_func_pw_dnw_cj' mjsw=0.23357
+ php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 rs=900 ik=2.08e3 ikr=0
+ bv='16.38/(1+0.3*(sw_func_pw_dnw_cj-1))' ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110
.ends sw_pw2dn"}
T {The kit's p-well to deep n-well card, copied with rs = 900 (1.3 ohm here) in place of 900e-12. The kit's value leaves 1e-12 ohm in series with the floating p-well, and ngspice then loses that node (a false 29 uA at DC, time step too small in transient). Every other value and its corner parameters are the kit's.} -400 460 0 0 0.15 0.15 {}
