Stebra sw: one stacked branch, on and off, Ron, Coff and device peaks at 3.2 V port swing
* Two copies of the branch run side by side: port, 50 ohm source, 20 pF MIM, two sw in series,
* 20 pF MIM to ground, with swdrv on their G and SB. Copy A is held on (915 MHz), copy B off
* (1750 MHz).
* Each port source starts at its own time so that it runs exactly 30 cycles before the end of
* one transient. Every figure comes from the last 10 cycles. The source amplitudes give 3.2 V
* peak at the port (printed as vport_on_v and vport_off_v).
*   ron_ohm   Re of the pair impedance, copy A, 915 MHz
*   coff_pf   Im of the pair admittance over omega, copy B, 1750 MHz
* Both come from the fundamentals of the pair voltage and current (sine and cosine integrals
* over whole cycles), because ngspice 45 in batch mode drops .meas ac when a .tran is present.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/sw.spice
.include ../build/xschem/swdrv.spice
.include ../spice/sw_pw2dn.spice
.param vdd=1.8 vddpa=3.3
.param fon=915e6 foff=1750e6 aon=9.9 aoff=3.236
.param tstop='30/fon' ton='tstop-10/fon' toff='tstop-10/foff' pfscale='1e12/(6.283185307179586*foff)'

* each switch with its well junctions, as imn carries them
.subckt swj D S G SB VDD VSS
XS D S G SB VDD VSS pw dnw sw
XJPW pw dnw sw_pw2dn area=694 perim=105
XJDN VSS dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=921 perim=121
.ends swj

* supply and ground
Vsvdd vdd_s 0 {vdd}
Lvdd vdd_s vdd_l 1n
Rvdd vdd_l vdd 0.2
Lgnd vss vss_l 0.1n
Rgnd vss_l 0 0.05

* copy A, on: port, blocking MIM, current sense, pair, blocking MIM
Vpa pa_s 0 sin(0 {aon} {fon} 0)
Rpa pa_s pa 50
XCTA pa ta sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=2 m=2
Via ta ta2 0
Hia ia 0 Via 1
XA1 ta2 ma ga sba vdd vss swj
XA2 ma ba ga sba vdd vss swj
XCBA ba 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=2 m=2
Rona vdd ona 50
Rpda vss pda 50
XDA ona pda ga sba vdd vss swdrv

* copy B, off
Vpb pb_s 0 sin(0 {aoff} {foff} {tstop-30/foff})
Rpb pb_s pb 50
XCTB pb tb sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=2 m=2
Vib tb tb2 0
Hib ib 0 Vib 1
XB1 tb2 mb gb sbb vdd vss swj
XB2 mb bb gb sbb vdd vss swj
XCBB bb 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=2 m=2
Ronb vss onb 50
Rpdb vss pdb 50
XDB onb pdb gb sbb vdd vss swdrv

.save v(pa) v(ta2) v(ma) v(ba) v(ia) v(xa1.xs.gi) v(xa2.xs.gi) v(pb) v(tb2) v(mb) v(bb) v(ib)
+ v(xb1.xs.gi) v(xb2.xs.gi) v(xb1.pw) v(xb2.pw) v(xb1.dnw) v(xb2.dnw) v(ga) v(gb) v(sbb)
.tran 2p {tstop}

* on resistance of the pair
.meas tran vac integ par('(v(ta2)-v(ba))*cos(2*pi*fon*time)') from={ton} to={tstop}
.meas tran vas integ par('(v(ta2)-v(ba))*sin(2*pi*fon*time)') from={ton} to={tstop}
.meas tran iac integ par('v(ia)*cos(2*pi*fon*time)') from={ton} to={tstop}
.meas tran ias integ par('v(ia)*sin(2*pi*fon*time)') from={ton} to={tstop}
.meas tran ron_ohm param='(vac*iac+vas*ias)/(iac*iac+ias*ias)'

* off capacitance of the pair
.meas tran vbc integ par('(v(tb2)-v(bb))*cos(2*pi*foff*time)') from={toff} to={tstop}
.meas tran vbs integ par('(v(tb2)-v(bb))*sin(2*pi*foff*time)') from={toff} to={tstop}
.meas tran ibc integ par('v(ib)*cos(2*pi*foff*time)') from={toff} to={tstop}
.meas tran ibs integ par('v(ib)*sin(2*pi*foff*time)') from={toff} to={tstop}
.meas tran coff_pf param='(ibc*vbs-ibs*vbc)/(vbc*vbc+vbs*vbs)*pfscale'

* port swing
.meas tran vpon max v(pa) from={ton} to={tstop}
.meas tran vpon_n min v(pa) from={ton} to={tstop}
.meas tran vport_on_v param='max(vpon,-vpon_n)'
.meas tran vpoff max v(pb) from={toff} to={tstop}
.meas tran vpoff_n min v(pb) from={toff} to={tstop}
.meas tran vport_off_v param='max(vpoff,-vpoff_n)'

* device peaks, on
.meas tran a1gs_h max par('v(xa1.xs.gi)-v(ma)') from={ton} to={tstop}
.meas tran a1gs_l min par('v(xa1.xs.gi)-v(ma)') from={ton} to={tstop}
.meas tran a1gd_h max par('v(xa1.xs.gi)-v(ta2)') from={ton} to={tstop}
.meas tran a1gd_l min par('v(xa1.xs.gi)-v(ta2)') from={ton} to={tstop}
.meas tran a1ds_h max par('v(ta2)-v(ma)') from={ton} to={tstop}
.meas tran a1ds_l min par('v(ta2)-v(ma)') from={ton} to={tstop}
.meas tran a2gs_h max par('v(xa2.xs.gi)-v(ba)') from={ton} to={tstop}
.meas tran a2gs_l min par('v(xa2.xs.gi)-v(ba)') from={ton} to={tstop}
.meas tran a2gd_h max par('v(xa2.xs.gi)-v(ma)') from={ton} to={tstop}
.meas tran a2gd_l min par('v(xa2.xs.gi)-v(ma)') from={ton} to={tstop}
.meas tran a2ds_h max par('v(ma)-v(ba)') from={ton} to={tstop}
.meas tran a2ds_l min par('v(ma)-v(ba)') from={ton} to={tstop}
.meas tran vgs_on_v param='max(max(a1gs_h,-a1gs_l),max(a2gs_h,-a2gs_l))'
.meas tran vgd_on_v param='max(max(a1gd_h,-a1gd_l),max(a2gd_h,-a2gd_l))'
.meas tran vds_on_v param='max(max(a1ds_h,-a1ds_l),max(a2ds_h,-a2ds_l))'
.meas tran vstress_on_v param='max(max(vgs_on_v,vgd_on_v),vds_on_v)'

* device peaks, off
.meas tran b1gs_h max par('v(xb1.xs.gi)-v(mb)') from={toff} to={tstop}
.meas tran b1gs_l min par('v(xb1.xs.gi)-v(mb)') from={toff} to={tstop}
.meas tran b1gd_h max par('v(xb1.xs.gi)-v(tb2)') from={toff} to={tstop}
.meas tran b1gd_l min par('v(xb1.xs.gi)-v(tb2)') from={toff} to={tstop}
.meas tran b1ds_h max par('v(tb2)-v(mb)') from={toff} to={tstop}
.meas tran b1ds_l min par('v(tb2)-v(mb)') from={toff} to={tstop}
.meas tran b2gs_h max par('v(xb2.xs.gi)-v(bb)') from={toff} to={tstop}
.meas tran b2gs_l min par('v(xb2.xs.gi)-v(bb)') from={toff} to={tstop}
.meas tran b2gd_h max par('v(xb2.xs.gi)-v(mb)') from={toff} to={tstop}
.meas tran b2gd_l min par('v(xb2.xs.gi)-v(mb)') from={toff} to={tstop}
.meas tran b2ds_h max par('v(mb)-v(bb)') from={toff} to={tstop}
.meas tran b2ds_l min par('v(mb)-v(bb)') from={toff} to={tstop}
.meas tran vgs_off_v param='max(max(b1gs_h,-b1gs_l),max(b2gs_h,-b2gs_l))'
.meas tran vgd_off_v param='max(max(b1gd_h,-b1gd_l),max(b2gd_h,-b2gd_l))'
.meas tran vds_off_v param='max(max(b1ds_h,-b1ds_l),max(b2ds_h,-b2ds_l))'
.meas tran vstress_off_v param='max(max(vgs_off_v,vgd_off_v),vds_off_v)'

* DC levels during the off-state drive
.meas tran dc_top_v avg v(tb2) from={toff} to={tstop}
.meas tran dc_mid_v avg v(mb) from={toff} to={tstop}
.meas tran dc_bot_v avg v(bb) from={toff} to={tstop}
.meas tran dc_gate1_v avg v(xb1.xs.gi) from={toff} to={tstop}
.meas tran dc_gate2_v avg v(xb2.xs.gi) from={toff} to={tstop}
.meas tran dc_body1_v avg v(xb1.pw) from={toff} to={tstop}
.meas tran dc_body2_v avg v(xb2.pw) from={toff} to={tstop}
.meas tran dc_dnw1_v avg v(xb1.dnw) from={toff} to={tstop}
.meas tran dc_sb_v avg v(sbb) from={toff} to={tstop}
.meas tran g_on_v avg v(ga) from={ton} to={tstop}

.control
set num_threads=1
.endc
.end
