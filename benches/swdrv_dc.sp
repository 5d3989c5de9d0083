Stebra swdrv: G and SB levels, supply current and settling with three switch loads
* One transient from the operating point (ON = 1, PD = 0):
*   4 us    ON falls      off state, levels and current from 14-15 us
*   15 us   ON rises      on state, levels and current from 19-20 us
*   20 us   PD rises      PD with ON = 1 (23-25 us), ON falls at 25 us, PD with ON = 0 (28-30 us)
*   30 us   PD falls      off state again, from PD release
* Two more drivers are held in the on and the off state. Their outputs are the final values, so
* a settling time is the last instant that |V - Vfinal| falls through 10 mV after the edge.
* Each driver drives three sw cells, each with a 20 pF blocking MIM from D and from S to ground.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/sw.spice
.include ../build/xschem/swdrv.spice
.include ../spice/sw_pw2dn.spice
.param vdd=1.8 vddpa=3.3

* supply and ground
Vsvdd vdd_s 0 {vdd}
Lvdd vdd_s vdd_l 1n
Rvdd vdd_l vdd 0.2
Lgnd vss vss_l 0.1n
Rgnd vss_l 0 0.05

* each switch with its well junctions, as imn carries them
.subckt swj D S G SB VDD VSS
XS D S G SB VDD VSS pw dnw sw
XJPW pw dnw sw_pw2dn area=694 perim=105
XJDN VSS dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=921 perim=121
.ends swj

* load: three cells and their blocking MIMs
.subckt swload G SB VDD VSS
XA da sa G SB VDD VSS swj
XB db sb_ G SB VDD VSS swj
XC dc sc G SB VDD VSS swj
XCDA da VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=2 m=2
XCSA sa VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=2 m=2
XCDB db VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=2 m=2
XCSB sb_ VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=2 m=2
XCDC dc VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=2 m=2
XCSC sc VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=2 m=2
.ends

* driver under test: logic through 50 ohm, 100 ps edges
Vson on_s 0 PWL(0 {vdd} 4u {vdd} 4.0001u 0 15u 0 15.0001u {vdd} 25u {vdd} 25.0001u 0)
Ron on_s on 50
Vspd pd_s 0 PWL(0 0 20u 0 20.0001u {vdd} 30u {vdd} 30.0001u 0)
Rpd pd_s pd 50
Vidrv vdd vdd_d 0
Xdrv on pd g sb vdd_d vss swdrv
Vicell vdd vdd_c 0
Xload g sb vdd_c vss swload

* reference drivers held on and off
Rron vdd on_r 50
Rrpd vss pd_r 50
Xron on_r pd_r g_ron sb_ron vdd vss swdrv
Xlron g_ron sb_ron vdd vss swload
Rfon vss on_f 50
Rfpd vss pd_f 50
Xroff on_f pd_f g_roff sb_roff vdd vss swdrv
Xlroff g_roff sb_roff vdd vss swload

.tran 1n 40u

* on state
.meas tran g_on_v avg v(g) from=19u to=20u
.meas tran sb_on_v avg v(sb) from=19u to=20u
.meas tran ion avg i(vidrv) from=19u to=20u
.meas tran i_on_ua param='ion*1e6'

* off state
.meas tran g_off_v avg v(g) from=14u to=15u
.meas tran sb_off_v avg v(sb) from=14u to=15u
.meas tran ioff avg i(vidrv) from=14u to=15u
.meas tran i_off_ua param='ioff*1e6'
.meas tran sb_off_ratio param='sb_off_v/vdd'

* power-down, both ON levels
.meas tran g_pd1 max v(g) from=23u to=25u
.meas tran g_pd0 max v(g) from=28u to=30u
.meas tran sb_pd1 max v(sb) from=23u to=25u
.meas tran sb_pd0 max v(sb) from=28u to=30u
.meas tran g_pd_v param='max(g_pd1,g_pd0)'
.meas tran sb_pd_v param='max(sb_pd1,sb_pd0)'
.meas tran ipd1 avg i(vidrv) from=23u to=25u
.meas tran ipd0 avg i(vidrv) from=28u to=30u
.meas tran i_pd_ua param='max(ipd1,ipd0)*1e6'
.meas tran icpd avg i(vicell) from=28u to=30u
.meas tran i_cells_pd_ua param='icpd*1e6'

* settling after each edge
.meas tran tg_off when par('abs(v(g)-v(g_roff))')=0.01 fall=last from=4u to=15u
.meas tran tsb_off when par('abs(v(sb)-v(sb_roff))')=0.01 fall=last from=4u to=15u
.meas tran tg_on when par('abs(v(g)-v(g_ron))')=0.01 fall=last from=15u to=20u
.meas tran tsb_on when par('abs(v(sb)-v(sb_ron))')=0.01 fall=last from=15u to=20u
.meas tran tsb_pd when par('abs(v(sb)-v(sb_roff))')=0.01 fall=last from=30u to=40u
.meas tran settle_g_off_ns param='(tg_off-4u)*1e9'
.meas tran settle_sb_off_ns param='(tsb_off-4u)*1e9'
.meas tran settle_g_on_ns param='(tg_on-15u)*1e9'
.meas tran settle_sb_on_ns param='(tsb_on-15u)*1e9'
.meas tran settle_pd_ns param='(tsb_pd-30u)*1e9'
.meas tran settle_ns param='max(max(settle_g_off_ns,settle_sb_off_ns),max(settle_g_on_ns,settle_sb_on_ns))'

.control
set num_threads=1
.endc
.end
