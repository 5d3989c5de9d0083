Stebra output network alone: drain and port impedances in both band states
* Port 1 stands at the drain node with nothing of the power device on it, so the drain
* impedance printed here leaves out the device's own capacitance.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/coil.spice
.include ../spice/omn.spice
.include ../spice/omn_bank.spice
.include ../spice/omn_branch.spice
.include ../spice/sw_pw2dn.spice
.include ../build/xschem/sw.spice
.include ../build/xschem/swdrv.spice
.param vdd=1.8 vddpa=3.3
.param band=0

* supplies, 1 nH + 0.2 ohm
Vsvdd vdd_s 0 {vdd}
Lvdd vdd_s vdd_l 1n
Rvdd vdd_l vdd 0.2
Vsvddpa vddpa_s 0 {vddpa}
Lvddpa vddpa_s vddpa_l 1n
Rvddpa vddpa_l vddpa 0.2

* grounds, 0.1 nH + 0.05 ohm
Lvss vss vss_l 0.1n
Rvss vss_l 0 0.05
Lvsspa vsspa vsspa_l 0.1n
Rvsspa vsspa_l 0 0.05

* bank driver: ON high turns the band-0 branch on
Von on_s 0 {(1-band)*vdd}
Ron on_s on 50
Vpd pd_s 0 0
Rpd pd_s pd 50
Xswdrv on pd g_out sb_out vdd vss swdrv

* network under test
Xomn d rfout bk vddpa vsspa omn
Xbank bk g_out sb_out vdd vsspa omn_branch

* ports, 50 ohm each
* The drain port sits at VDDPA, so no DC flows through the feed coil.
Vdrain d 0 dc {vddpa} ac 1 portnum 1 z0 50
Vrfout rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Trap shares come from one AC point at f0 driven from the drain port. A branch takes
* 0.5 Re(V conj(I)), with V from its top node to VSSPA and I the current of its coil (the
* inductor's plus that of the coil's parallel resistance, whose value is read from the netlist).
* Each coil is in series with its whole branch, so its current is the branch's; the bank branch
* includes whatever the bank passes on to its driver.

* Sweep band 0 with the bank on
alterparam band=0
reset
sp lin 1181 0.1e9 6e9
wrdata omn_z_sp_b0.txt s_1_1 s_2_1 s_1_2 s_2_2

* Drive band 0 at 915 MHz
ac lin 1 915e6 915e6
let i_drain = -i(vdrain)
let v_tank = v(d) - v(vsspa)
let i_tank = l.xomn.xlt.l1#branch + (v(xomn.nt) - v(vsspa)) / @r.xomn.xlt.r2[resistance]
let v_port = v(rfout) - v(vsspa)
let i_port = l.xomn.xlp.l1#branch + (v(xomn.np) - v(vsspa)) / @r.xomn.xlp.r2[resistance]
let i_bank = l.xomn.xlb.l1#branch + (v(rfout) - v(bk)) / @r.xomn.xlb.r2[resistance]
wrdata omn_z_ac_b0.txt v(d) i_drain v(rfout) v_tank i_tank v_port i_port i_bank

* Sweep band 1 with the bank off
alterparam band=1
reset
sp lin 1181 0.1e9 6e9
wrdata omn_z_sp_b1.txt s_1_1 s_2_1 s_1_2 s_2_2

* Drive band 1 at 1750 MHz
ac lin 1 1750e6 1750e6
let i_drain = -i(vdrain)
let v_tank = v(d) - v(vsspa)
let i_tank = l.xomn.xlt.l1#branch + (v(xomn.nt) - v(vsspa)) / @r.xomn.xlt.r2[resistance]
let v_port = v(rfout) - v(vsspa)
let i_port = l.xomn.xlp.l1#branch + (v(xomn.np) - v(vsspa)) / @r.xomn.xlp.r2[resistance]
let i_bank = l.xomn.xlb.l1#branch + (v(rfout) - v(bk)) / @r.xomn.xlb.r2[resistance]
wrdata omn_z_ac_b1.txt v(d) i_drain v(rfout) v_tank i_tank v_port i_port i_bank
.endc
.end
