* stebra: band-switchable power amplifier
.include coil.spice
.include imn.spice
.include ism.spice
.include omn.spice
.include omn_bank.spice
.include decoupling.spice
.include omn_branch.spice
.include sw_pw2dn.spice
* The deck includes one view of stebra_ctrl from build/ctrl: its transistors, or XSPICE models
* that start cleared or released.
.subckt stebra RFIN RFOUT BAND PD CLK RST_N VDD VDDPA VSS VSSPA
* filtered logic supply, 100 ohm and 20 pF
* The logic sits at VDD, so 20 mV of RF ripple on VDD at 1.98 V takes its devices past 2.0 V.
* About 100 uA flows, so the filter costs 10 mV.
XRL VDD vddl VSS sky130_fd_pr__res_high_po W=5.73 L=0.55 mult=1 m=1
XCL vddl VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1

* input filters, 20 kohm and 0.5 pF on BAND, PD and RST_N
* A pin at 1.98 V against a bouncing VSS took the input cell's gate past 2.0 V; with the capacitor
* on the cell's own VSS the gate follows the bounce. 10 ns costs nothing at the pins' rates.
XRBAND BAND band_f VSS sky130_fd_pr__res_high_po W=0.35 L=19 mult=1 m=1
XCBAND band_f VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
XRPD PD pd_f VSS sky130_fd_pr__res_high_po W=0.35 L=19 mult=1 m=1
XCPD pd_f VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
XRRST RST_N rst_f VSS sky130_fd_pr__res_high_po W=0.35 L=19 mult=1 m=1
XCRST rst_f VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
* CLK gets 2 kohm and 0.5 pF: 1 ns keeps the 32 MHz edges
XRCLK CLK clk_f VSS sky130_fd_pr__res_high_po W=0.35 L=1.9 mult=1 m=1
XCCLK clk_f VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1

* sequencer supply, 0.94 of the filtered rail from a 20 and 320 kohm divider, with 10 pF
* The kit's flip-flops lift their slave latch's input about 75 mV above their supply at each clock
* edge, so on 1.98 V a gate reached 2.04 V. The divider takes the logic down by 0.12 V at ff_cold
* without waiting for the clock's current, and draws 5.8 uA of the 10 uA allowed in PD. It also
* carries the logic's own clocked current, so at ss the rail falls below the 1.40 V of the kit's slow
* library that times the logic, and the slow-corner slack is no bound there.
XRC vddl vddc VSS sky130_fd_pr__res_high_po W=0.35 L=19 mult=1 m=1
XRCB vddc VSS VSS sky130_fd_pr__res_high_po W=0.35 L=304 mult=1 m=1
XCC vddc VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1

* sequencer and switch drivers
* PD reaches the switch drivers directly and the bias through the sequencer's mute, which PD
* forces without the clock.
Xctrl clk_f rst_f band_f pd_f mute imn_on omn_on vddc VSS stebra_ctrl
Xswdrv_in imn_on pd_f g_in sb_in vddl VSS swdrv
Xswdrv_out omn_on pd_f g_out sb_out vddl VSS swdrv

* switch-line decoupling, 2 pF each, to the switch drivers' own ground
* The switches' floating gates couple RF back through their gate resistors; unfiltered, 40 mV of
* it on the gate line added to VDD across the driver's output devices and passed 2.0 V at ff_cold.
* The output pair's capacitors go to VSS too: VSSPA bounces about 60 mV on the power stage's current.
XCG_IN g_in VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
XCSB_IN sb_in VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
XCG_OUT g_out VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
XCSB_OUT sb_out VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* bias
Xbias VDD VDDPA VSS mute vgd vgp vcasc vdrv bias

* signal path
Ximn RFIN g1 gb1 g_in sb_in VDD VSS imn
Xdrv d1 g1 gb1 vgd VSS drv
Xism d1 g2 vdrv vgp VSS VSSPA ism
Xpwr d2 g2 vcasc VSSPA pwr
Xomn d2 RFOUT bk VDDPA VSSPA omn
Xbank bk g_out sb_out VDD VSSPA omn_branch

* supply decoupling, 80 pF on each supply
Xdecoupling VDD VDDPA VSS VSSPA decoupling

* DC returns at the RF pins, 10 kohm each
* Both pins are DC-blocked inside, so a DC-blocked source or load leaves the pin, and at the output
* the band-0 branch coil behind it, with no DC path: the operating point then meets a singular
* matrix. At 50 ohm each costs about 0.02 dB.
XRBI RFIN VSS VSS sky130_fd_pr__res_high_po W=1 L=29 mult=1 m=1
XRBO RFOUT VSSPA VSSPA sky130_fd_pr__res_high_po W=1 L=29 mult=1 m=1

* estimated wire loads, about 0.2 fF/um
* drain strap to the output network, 300 um
Cw_d2 d2 VSSPA 60f
* interstage to the power-stage gate, 150 um
Cw_g2 g2 VSSPA 30f
* driver drain to the interstage, 100 um
Cw_d1 d1 VSS 20f
* input pad to the input match, 200 um
Cw_rfin RFIN VSS 40f
* output network to the output pad, 300 um
Cw_rfout RFOUT VSSPA 60f
.ends stebra
