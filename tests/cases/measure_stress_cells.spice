* Cells of the stress case: every device node is set by a source, so the peaks are known
.subckt leaf d_top g_in vb
+ vss
XM1 mid g_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29
* a comment between a line and its continuation
+ pd=2.58 ps=2.58 m=1
XM2 d_top vb mid vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vmid mid vss 0.4
.ends

.SUBCKT Drv IN Out VDD params: wn=2
XM3 out in 0 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l = 0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nmos
XM4 out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w={2 * wn} l=0.15 ad='0.29*2' as=0.58 pd=4.58 ps=4.58 $ pmos
R1 vdd out 1k
.ENDS

.subckt spare a b
XM9 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt amp rfin rfout vdd vss
xdrv rfin drv_d vdd drv wn=4
xpwr rfout drv_d vc vss leaf
Rc vc vdd 10k
Vdrv drv_d vss sin(0.6 0.5 100meg 0 0 90)
.ends
