* decoupling: supply decoupling of stebra
.subckt decoupling VDD VDDPA VSS VSSPA
* 80 pF on VDD
* Half of it sits behind 5 ohm, which damps the package lead against the decoupling near 0.6 GHz.
XCDD1 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XCDD2 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XCDD3 VDD ndd sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XCDD4 VDD ndd sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XRDD ndd VSS VSS sky130_fd_pr__res_high_po W=5.73 L=0.5 mult=24 m=24
* 80 pF on VDDPA
* Half of it sits behind 3 ohm, which damps the package lead against the decoupling near 0.6 GHz.
XCPA1 VDDPA VSSPA sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XCPA2 VDDPA VSSPA sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XCPA3 VDDPA npa sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XCPA4 VDDPA npa sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XRPA npa VSSPA VSSPA sky130_fd_pr__res_high_po W=5.73 L=0.5 mult=40 m=40
.ends decoupling
