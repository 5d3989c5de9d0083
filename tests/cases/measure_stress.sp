Known device peaks in a two-level hierarchy on the kit's tt models
* rfin = 0.95 + 0.85 sin(w t), xdut.drv_d = 0.6 + 0.5 cos(w t), xdut.xpwr.mid = 0.4, vdd = 1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include measure_stress_cells.spice
Vdd vdd 0 1.8
Vin rfin 0 sin(0.95 0.85 100meg)
Vout rfout 0 sin(1 2 100meg)
xdut rfin rfout vdd GND amp
XMtop vdd rfin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05n 20n
wrdata measure_stress.txt v(xdut.drv_d) v(rfin) v(vdd) v(xdut.xpwr.mid)
.endc
.end
