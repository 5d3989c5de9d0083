v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -600 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -600 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -600 -560 0 0 {name=pVDDPA lab=VDDPA}
C {devices/iopin.sym} -600 -520 0 0 {name=pVSS lab=VSS}
C {devices/ipin.sym} -600 -480 0 0 {name=pPD lab=PD}
C {devices/opin.sym} -600 -440 0 0 {name=pVGD lab=VGD}
C {devices/opin.sym} -600 -400 0 0 {name=pVGP lab=VGP}
C {devices/opin.sym} -600 -360 0 0 {name=pVCASC lab=VCASC}
C {devices/opin.sym} -600 -320 0 0 {name=pVDRV lab=VDRV}
T {Decode power-down} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l1 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 20 90 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 120 0 0 {name=l3 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 120 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {PD inverter} -40 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 120 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 90 0 0 {name=l5 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 540 150 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 120 0 0 {name=l7 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 540 120 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Set the reference current} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=MP1 W=96 L=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 650 0 0 {name=l9 sig_type=std_logic lab=ref_a_top}
C {devices/lab_pin.sym} 20 590 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 620 0 0 {name=l11 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 20 620 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {core unit, 96/6 in six 16 um fingers: I0 about 13.6 uA.
The loop turns each core source's threshold offset into
1 to 3.5 times its own current error (MP2 the most),
so the four core sources get 576 um2 each. W/L stays 16,
which keeps the headroom of REF_P at VDD = 1.62 V} -40 665 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 620 0 0 {name=MP2 W=96 L=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 650 0 0 {name=l13 sig_type=std_logic lab=ref_p_top}
C {devices/lab_pin.sym} 540 590 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 620 0 0 {name=l15 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 540 620 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 620 0 0 {name=MK1 W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l17 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} 1060 590 0 0 {name=l18 sig_type=std_logic lab=ref_a_top}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l19 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1060 620 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {cascodes hold the mirror drains
0.2-0.4 V below VDD, so the
current no longer follows VDD} 1000 665 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 620 0 0 {name=MK2 W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l21 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 1580 590 0 0 {name=l22 sig_type=std_logic lab=ref_p_top}
C {devices/lab_pin.sym} 1540 620 0 0 {name=l23 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1580 620 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 620 0 0 {name=MP3 W=96 L=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 650 0 0 {name=l25 sig_type=std_logic lab=ref_b_top}
C {devices/lab_pin.sym} 2100 590 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 620 0 0 {name=l27 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 2100 620 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 620 0 0 {name=MK3 W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 650 0 0 {name=l29 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 2620 590 0 0 {name=l30 sig_type=std_logic lab=ref_b_top}
C {devices/lab_pin.sym} 2580 620 0 0 {name=l31 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 2620 620 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M1 W=60 L=2 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l33 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} 20 910 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 880 0 0 {name=l35 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} 20 880 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {weak inversion, about 0.2 uA/um} -40 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=M2 W=480 L=2 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 850 0 0 {name=l37 sig_type=std_logic lab=ref_m}
C {devices/lab_pin.sym} 540 910 0 0 {name=l38 sig_type=std_logic lab=ref_s}
C {devices/lab_pin.sym} 500 880 0 0 {name=l39 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} 540 880 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {8 x M1: a PTAT drop across M4} 480 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=MKN W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l41 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l42 sig_type=std_logic lab=ref_m}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l43 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 1060 880 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {holds the drain of M2 near 0.2 V:
DIBL of M2 made I0 rise 12% with VDD} 1000 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 880 0 0 {name=M4 W=18.3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l45 sig_type=std_logic lab=ref_s}
C {devices/lab_pin.sym} 1580 910 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l47 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 1580 880 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {triode resistor, same L as M3
so their thresholds cancel; L = 8 for matching} 1520 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 880 0 0 {name=M3 W=7.2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 850 0 0 {name=l49 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 2100 910 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 880 0 0 {name=l51 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 2100 880 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {strong-inversion diode sets M4;
7.2/8 (58 um2, for matching) puts REF_B near 0.9 V,
leaving room for MK3 at VDD = 1.62 V} 2040 925 0 0 0.15 0.15 {}
T {Bias the cascodes} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1380 0 0 {name=MPB W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l53 sig_type=std_logic lab=pcas_top}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l55 sig_type=std_logic lab=pcas_top}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {sets PCAS a resistor drop below
the gate of a unit source} -40 1425 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 520 1380 0 0 {name=RCB W=1 L=130 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 1350 0 0 {name=l57 sig_type=std_logic lab=pcas_top}
C {devices/lab_pin.sym} 520 1410 0 0 {name=l58 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 500 1380 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {about 44 kohm} 480 1425 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1380 0 0 {name=RCC W=1 L=126 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1040 1350 0 0 {name=l60 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1040 1410 0 0 {name=l61 sig_type=std_logic lab=pcas_bottom}
C {devices/lab_pin.sym} 1020 1380 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {about 43 kohm: about 8 uA, so the
unit sources keep 0.18 V at VDD = 1.62 V} 1000 1425 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1380 0 0 {name=MEB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l63 sig_type=std_logic lab=pcas_bottom}
C {devices/lab_pin.sym} 1580 1410 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 1380 0 0 {name=l65 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1580 1380 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {opens the divider in PD} 1520 1425 0 0 0.15 0.15 {}
T {Start the reference} 0 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1880 0 0 {name=MS1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1910 0 0 {name=l67 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1880 0 0 {name=l69 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 1880 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {weak pull-up, about 1 uA, off in PD} -40 1925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1880 0 0 {name=MS2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1850 0 0 {name=l71 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 540 1910 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1880 0 0 {name=l73 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 540 1880 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {releases START once REF_B
passes about 0.75 V} 480 1925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1880 0 0 {name=MS3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1850 0 0 {name=l75 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 1060 1910 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1880 0 0 {name=l77 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1060 1880 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {pulls REF_P low while the loop is dead;
the reference then settles from above} 1000 1925 0 0 0.15 0.15 {}
T {Hold the reference off} 0 2200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2380 0 0 {name=MD1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2350 0 0 {name=l79 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} 20 2410 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 2380 0 0 {name=l81 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 2380 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {PD clamp} -40 2425 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2380 0 0 {name=MD2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2350 0 0 {name=l83 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 540 2410 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 2380 0 0 {name=l85 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 540 2380 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {PD clamp} 480 2425 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2380 0 0 {name=MD3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2410 0 0 {name=l87 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 1060 2350 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 2380 0 0 {name=l89 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1060 2380 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {PD clamp} 1000 2425 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2380 0 0 {name=MD4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2350 0 0 {name=l91 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 1580 2410 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 2380 0 0 {name=l93 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1580 2380 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {PD clamp} 1520 2425 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2380 0 0 {name=MD5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2350 0 0 {name=l95 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 2100 2410 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 2380 0 0 {name=l97 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2100 2380 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {PD clamp} 2040 2425 0 0 0.15 0.15 {}
T {Bias the driver and the power stage} 0 2700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=MPD W=656 L=1 nf=41 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2910 0 0 {name=l99 sig_type=std_logic lab=vgd_top}
C {devices/lab_pin.sym} 20 2850 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l101 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {41 output units (16/1), 560 uA: 56 uA/um in MRD} -40 2925 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2880 0 0 {name=MKD W=656 L=0.5 nf=41 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2910 0 0 {name=l103 sig_type=std_logic lab=VGD}
C {devices/lab_pin.sym} 540 2850 0 0 {name=l104 sig_type=std_logic lab=vgd_top}
C {devices/lab_pin.sym} 500 2880 0 0 {name=l105 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 540 2880 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2880 0 0 {name=MRD W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2850 0 0 {name=l107 sig_type=std_logic lab=VGD}
C {devices/lab_pin.sym} 1060 2910 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 2880 0 0 {name=l109 sig_type=std_logic lab=VGD}
C {devices/lab_pin.sym} 1060 2880 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {driver replica, two 5 um fingers (1:12).
The kit's single-finger model differs from
the multi-finger one by -15% to +33%} 1000 2925 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2880 0 0 {name=MPP W=384 L=1 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2910 0 0 {name=l111 sig_type=std_logic lab=vgp_top}
C {devices/lab_pin.sym} 1580 2850 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 2880 0 0 {name=l113 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} 1580 2880 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {24 units: 23 for the replica, 1 for the level shift} 1520 2925 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2880 0 0 {name=MKP W=384 L=0.5 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2910 0 0 {name=l115 sig_type=std_logic lab=vgp_drain}
C {devices/lab_pin.sym} 2100 2850 0 0 {name=l116 sig_type=std_logic lab=vgp_top}
C {devices/lab_pin.sym} 2060 2880 0 0 {name=l117 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 2100 2880 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2880 0 0 {name=MRP W=30 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 2850 0 0 {name=l119 sig_type=std_logic lab=vgp_drain}
C {devices/lab_pin.sym} 2620 2910 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 2880 0 0 {name=l121 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 2620 2880 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {power stage replica, six 5 um fingers (1:27).
Three times the first width, for matching.
Its drain sits near the mid node because the
bottom device passes 30-40% more current at
1.1 V of drain than at 0.7 V} 2560 2925 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 3140 0 0 {name=RGS W=1 L=66 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 3110 0 0 {name=l123 sig_type=std_logic lab=vgp_drain}
C {devices/lab_pin.sym} 0 3170 0 0 {name=l124 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} -20 3140 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {about 22 kohm at one unit: 0.3 V} -40 3185 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3140 0 0 {name=MGP W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3110 0 0 {name=l126 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 540 3170 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 3140 0 0 {name=l128 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 540 3140 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {1 unit} 480 3185 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3140 0 0 {name=MZD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3110 0 0 {name=l130 sig_type=std_logic lab=VGD}
C {devices/lab_pin.sym} 1060 3170 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 3140 0 0 {name=l132 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1060 3140 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {PD clamp} 1000 3185 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3140 0 0 {name=MZP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 3110 0 0 {name=l134 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1580 3170 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 3140 0 0 {name=l136 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1580 3140 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {PD clamp} 1520 3185 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 3140 0 0 {name=CGD W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 3110 0 0 {name=l138 sig_type=std_logic lab=VGD}
C {devices/lab_pin.sym} 2080 3170 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {1.8 pF} 2040 3185 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 3140 0 0 {name=CGP W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 3110 0 0 {name=l140 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 2600 3170 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {1.8 pF} 2560 3185 0 0 0.15 0.15 {}
T {Supply the driver drain} 0 3460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3640 0 0 {name=MPR W=96 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3670 0 0 {name=l142 sig_type=std_logic lab=replica_drain}
C {devices/lab_pin.sym} 20 3610 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 3640 0 0 {name=l144 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} 20 3640 0 1 {name=l145 sig_type=std_logic lab=VDD}
T {6 output units: 2 for the level shift,
4 for the replica} -40 3685 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 520 3640 0 0 {name=RLS W=1 L=50 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 3610 0 0 {name=l146 sig_type=std_logic lab=replica_drain}
C {devices/lab_pin.sym} 520 3670 0 0 {name=l147 sig_type=std_logic lab=follower_gate}
C {devices/lab_pin.sym} 500 3640 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {about 17 kohm at 25 uA: the replica drain sits
0.45 V above its gate, so the native replica
sees a drain voltage near the follower's} 480 3685 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3640 0 0 {name=MGS W=32 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3610 0 0 {name=l149 sig_type=std_logic lab=follower_gate}
C {devices/lab_pin.sym} 1060 3670 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 3640 0 0 {name=l151 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 1060 3640 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {2 units} 1000 3685 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1560 3640 0 0 {name=MNR W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 3610 0 0 {name=l153 sig_type=std_logic lab=replica_drain}
C {devices/lab_pin.sym} 1580 3670 0 0 {name=l154 sig_type=std_logic lab=replica_source}
C {devices/lab_pin.sym} 1540 3640 0 0 {name=l155 sig_type=std_logic lab=follower_gate}
C {devices/lab_pin.sym} 1580 3640 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {native replica, 40 um (1:125)} 1520 3685 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 3640 0 0 {name=MLR W=10 L=0.25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 3610 0 0 {name=l157 sig_type=std_logic lab=replica_source}
C {devices/lab_pin.sym} 2100 3670 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 3640 0 0 {name=l159 sig_type=std_logic lab=replica_source}
C {devices/lab_pin.sym} 2100 3640 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {sets VDRV near 0.79 V;
L = 0.25 for the level} 2040 3685 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 3640 0 0 {name=MSW W=1600 L=0.15 nf=320 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 3670 0 0 {name=l161 sig_type=std_logic lab=follower_drain}
C {devices/lab_pin.sym} 2620 3610 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 3640 0 0 {name=l163 sig_type=std_logic lab=pd_gate}
C {devices/lab_pin.sym} 2620 3640 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {PD cuts the native path; 1600 um drops
about 5 mV at 12 mA. Its gate swings the
full VDD from PD_GATE, so it is off in PD at ff_cold} 2560 3685 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 3900 0 0 {name=MNF W=100 L=0.5 nf=10 mult=50 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 0 0 {name=l165 sig_type=std_logic lab=follower_drain}
C {devices/lab_pin.sym} 20 3930 0 0 {name=l166 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l167 sig_type=std_logic lab=follower_gate}
C {devices/lab_pin.sym} 20 3900 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {follower, 50 x 100 um in weak inversion,
about 6 ohm at 6 mA} -40 3945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3900 0 0 {name=MBL W=32 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3870 0 0 {name=l169 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 540 3930 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 3900 0 0 {name=l171 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 540 3900 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {bleed, 2 units: a defined level
with no load} 480 3945 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 3900 0 0 {name=CFG W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 3870 0 0 {name=l173 sig_type=std_logic lab=follower_gate}
C {devices/lab_pin.sym} 1040 3930 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {60 pF with CFG2 and CFG3 holds the follower
gate against load steps: the follower's own
capacitance couples the step onto it} 1000 3945 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1560 3900 0 0 {name=RDR W=5.73 L=0.6 mult=200 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1560 3870 0 0 {name=l175 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 1560 3930 0 0 {name=l176 sig_type=std_logic lab=vdrv_cap}
C {devices/lab_pin.sym} 1540 3900 0 0 {name=l177 sig_type=std_logic lab=VSS}
T {about 0.5 ohm: damps CDR; a larger value
adds I x R to the step error} 1520 3945 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 3900 0 0 {name=CDR W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 3870 0 0 {name=l178 sig_type=std_logic lab=vdrv_cap}
C {devices/lab_pin.sym} 2080 3930 0 0 {name=l179 sig_type=std_logic lab=VSS}
T {20 pF} 2040 3945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 3900 0 0 {name=MZV W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 3870 0 0 {name=l180 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 2620 3930 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 3900 0 0 {name=l182 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2620 3900 0 1 {name=l183 sig_type=std_logic lab=VSS}
T {PD clamp} 2560 3945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4160 0 0 {name=MZF W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4130 0 0 {name=l184 sig_type=std_logic lab=follower_gate}
C {devices/lab_pin.sym} 20 4190 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 4160 0 0 {name=l186 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 4160 0 1 {name=l187 sig_type=std_logic lab=VSS}
T {PD clamp} -40 4205 0 0 0.15 0.15 {}
T {Mirror into the VDDPA domain} 0 4480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4660 0 0 {name=MPN W=96 L=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4690 0 0 {name=l188 sig_type=std_logic lab=mirror_top}
C {devices/lab_pin.sym} 20 4630 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 4660 0 0 {name=l190 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 20 4660 0 1 {name=l191 sig_type=std_logic lab=VDD}
T {core unit: copy for the NMOS mirror} -40 4705 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 4660 0 0 {name=MKM W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 4690 0 0 {name=l192 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 540 4630 0 0 {name=l193 sig_type=std_logic lab=mirror_top}
C {devices/lab_pin.sym} 500 4660 0 0 {name=l194 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 540 4660 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4660 0 0 {name=MN0 W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 4630 0 0 {name=l196 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 1060 4690 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 4660 0 0 {name=l198 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 1060 4660 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 4660 0 0 {name=MN1 W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 4630 0 0 {name=l200 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 1580 4690 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 4660 0 0 {name=l202 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 1580 4660 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {1 unit} 1520 4705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 4660 0 0 {name=MC1 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2100 4630 0 0 {name=l204 sig_type=std_logic lab=pa_gate}
C {devices/lab_pin.sym} 2100 4690 0 0 {name=l205 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 2060 4660 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 4660 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {5 V cascode, gate on VDD:
no current without VDD} 2040 4705 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 4660 0 0 {name=MQ0 W=10 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 4690 0 0 {name=l208 sig_type=std_logic lab=pa_gate}
C {devices/lab_pin.sym} 2620 4630 0 0 {name=l209 sig_type=std_logic lab=VDDPA}
C {devices/lab_pin.sym} 2580 4660 0 0 {name=l210 sig_type=std_logic lab=pa_gate}
C {devices/lab_pin.sym} 2620 4660 0 1 {name=l211 sig_type=std_logic lab=VDDPA}
T {1:1 into VCASC} 2560 4705 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4920 0 0 {name=MQ1 W=80 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 4950 0 0 {name=l212 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 20 4890 0 0 {name=l213 sig_type=std_logic lab=VDDPA}
C {devices/lab_pin.sym} -20 4920 0 0 {name=l214 sig_type=std_logic lab=pa_gate}
C {devices/lab_pin.sym} 20 4920 0 1 {name=l215 sig_type=std_logic lab=VDDPA}
T {8 units, about 100 uA: VCASC sees 2.5-3.5 kohm,
so the 1 kohm feed into 20 pF settles in 90 ns} -40 4965 0 0 0.15 0.15 {}
T {Set the cascode gate} 0 5240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 5420 0 0 {name=MCR W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 5390 0 0 {name=l216 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 20 5450 0 0 {name=l217 sig_type=std_logic lab=cascode_mid}
C {devices/lab_pin.sym} -20 5420 0 0 {name=l218 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 20 5420 0 1 {name=l219 sig_type=std_logic lab=VSS}
T {cascode replica, two 5 um fingers
at the power stage's 10 uA/um} -40 5465 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 5420 0 0 {name=MYR W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 5390 0 0 {name=l220 sig_type=std_logic lab=cascode_mid}
C {devices/lab_pin.sym} 540 5450 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 5420 0 0 {name=l222 sig_type=std_logic lab=cascode_mid}
C {devices/lab_pin.sym} 540 5420 0 1 {name=l223 sig_type=std_logic lab=VSS}
T {5 V diode puts the mid node near 1.05 V
with half the impedance of a 1.8 V one} 480 5465 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 5420 0 0 {name=CCA W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 5390 0 0 {name=l224 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1040 5450 0 0 {name=l225 sig_type=std_logic lab=VSS}
T {1.8 pF} 1000 5465 0 0 0.15 0.15 {}
T {Disable the VDDPA leg} 0 5740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 5920 0 0 {name=MEN W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 5890 0 0 {name=l226 sig_type=std_logic lab=pa_off}
C {devices/lab_pin.sym} 20 5950 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 5920 0 0 {name=l228 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 20 5920 0 1 {name=l229 sig_type=std_logic lab=VSS}
T {holds PA_OFF low while ENABLE is up} -40 5965 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 5920 0 0 {name=MPU W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 5950 0 0 {name=l230 sig_type=std_logic lab=pa_off}
C {devices/lab_pin.sym} 540 5890 0 0 {name=l231 sig_type=std_logic lab=VDDPA}
C {devices/lab_pin.sym} 500 5920 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 5920 0 1 {name=l233 sig_type=std_logic lab=VDDPA}
T {weak pull-up: PA_OFF high
with PD = 1 or without VDD} 480 5965 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 5920 0 0 {name=MV1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 5950 0 0 {name=l234 sig_type=std_logic lab=pa_on}
C {devices/lab_pin.sym} 1060 5890 0 0 {name=l235 sig_type=std_logic lab=VDDPA}
C {devices/lab_pin.sym} 1020 5920 0 0 {name=l236 sig_type=std_logic lab=pa_off}
C {devices/lab_pin.sym} 1060 5920 0 1 {name=l237 sig_type=std_logic lab=VDDPA}
T {inverter} 1000 5965 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 5920 0 0 {name=MV2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 5890 0 0 {name=l238 sig_type=std_logic lab=pa_on}
C {devices/lab_pin.sym} 1580 5950 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 5920 0 0 {name=l240 sig_type=std_logic lab=pa_off}
C {devices/lab_pin.sym} 1580 5920 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 5920 0 0 {name=MOFF W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2100 5950 0 0 {name=l242 sig_type=std_logic lab=pa_gate}
C {devices/lab_pin.sym} 2100 5890 0 0 {name=l243 sig_type=std_logic lab=VDDPA}
C {devices/lab_pin.sym} 2060 5920 0 0 {name=l244 sig_type=std_logic lab=pa_on}
C {devices/lab_pin.sym} 2100 5920 0 1 {name=l245 sig_type=std_logic lab=VDDPA}
T {VDDPA mirror off} 2040 5965 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 5920 0 0 {name=MZC W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 5890 0 0 {name=l246 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 2620 5950 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 5920 0 0 {name=l248 sig_type=std_logic lab=pa_off}
C {devices/lab_pin.sym} 2620 5920 0 1 {name=l249 sig_type=std_logic lab=VSS}
T {VCASC to 0} 2560 5965 0 0 0.15 0.15 {}
T {NMOS unit, 16/4: 64 um2 for matching} 1000 4705 0 0 0.15 0.15 {}
T {Copy the reference for the outputs} 0 6240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6420 0 0 {name=MNO W=128 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 6390 0 0 {name=l250 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} 20 6450 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 6420 0 0 {name=l252 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 20 6420 0 1 {name=l253 sig_type=std_logic lab=VSS}
T {8 NMOS units: the output sources take their
gate from this copy, so only four core
sources need the large area} -40 6465 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 6420 0 0 {name=MPO W=128 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 6450 0 0 {name=l254 sig_type=std_logic lab=mirror_p_top}
C {devices/lab_pin.sym} 540 6390 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 6420 0 0 {name=l256 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} 540 6420 0 1 {name=l257 sig_type=std_logic lab=VDD}
T {master of the output units,
8 units of 16/1} 480 6465 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 6420 0 0 {name=MKO W=128 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 6450 0 0 {name=l258 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} 1060 6390 0 0 {name=l259 sig_type=std_logic lab=mirror_p_top}
C {devices/lab_pin.sym} 1020 6420 0 0 {name=l260 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1060 6420 0 1 {name=l261 sig_type=std_logic lab=VDD}
T {cascode: same drain voltage
as the output units} 1000 6465 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 6420 0 0 {name=MDO W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 6450 0 0 {name=l262 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} 1580 6390 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 6420 0 0 {name=l264 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1580 6420 0 1 {name=l265 sig_type=std_logic lab=VDD}
T {PD clamp} 1520 6465 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 120 0 0 {name=MI3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l266 sig_type=std_logic lab=pd_gate}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l267 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l268 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l269 sig_type=std_logic lab=VDD}
T {PD buffer at the full VDD level} 1000 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 120 0 0 {name=MI4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 90 0 0 {name=l270 sig_type=std_logic lab=pd_gate}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 120 0 0 {name=l272 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l273 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 4160 0 0 {name=CFG2 W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 4130 0 0 {name=l274 sig_type=std_logic lab=follower_gate}
C {devices/lab_pin.sym} 520 4190 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 4160 0 0 {name=CFG3 W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 4130 0 0 {name=l276 sig_type=std_logic lab=follower_gate}
C {devices/lab_pin.sym} 1040 4190 0 0 {name=l277 sig_type=std_logic lab=VSS}
