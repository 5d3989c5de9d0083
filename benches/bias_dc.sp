Bias generator DC figures
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddpa=3.3

.subckt bias VDD VDDPA VSS PD VGD VGP VCASC VDRV
.include ../build/xschem/bias.spice
.ends

* feed supplies and ground through the package leads
Vsvdd vdd_s 0 PWL(0 {vdd} 40u {vdd} 41u 0)
Lvdd vdd_s vdd_l 1n
Rvdd vdd_l vdd 0.2
Vsvpa vpa_s 0 {vddpa}
Lvpa vpa_s vpa_l 1n
Rvpa vpa_l vddpa 0.2
Lgnd vss vss_l 0.1n
Rgnd vss_l 0 0.05

* assert PD from 20 to 30 us, through 50 ohm with 100 ps edges
Vspd pd_s 0 PWL(0 0 20u 0 20.0001u 1.8 30u 1.8 30.0001u 0)
Rpd pd_s pd 50

* sense the block's supply currents at its pins
Vivdd vdd vdd_b 0
Vivpa vddpa vpa_b 0
Xbias vdd_b vpa_b vss pd vgd vgp vcasc vdrv bias

* load VGD and VDRV with the driver stand-in, 24 x 5 um, through its 6 nH coil
Rgd vgd gd 5k
Vidrv vdrv vdrv_m 0
Ldrv vdrv_m dl 6n
Rldrv dl dd 2.268
XMD dd gd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* load VGP and VCASC with the power stage stand-in, 160 x 5 um under 1200 um
* The kit's nfet_g5v0d10v5 bins stop near W = 1010 um, so the 1200 um top device is split in two.
Rgp vgp gp 5k
XMB mid gp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=800 nf=160 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT1 dp vcasc mid vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=600 nf=120 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT2 dp vcasc mid vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=600 nf=120 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vipwr vddpa vpa_m 0
Lpwr vpa_m pl 5n
Rlpwr pl dp 1.89

* run to 20 us, PD 20-30 us, run again, remove VDD at 40-41 us
.tran 5n 60u

* average the running figures over 15-19.5 us
.meas tran i_drv_ma avg par('1e3*i(vidrv)') from=15u to=19.5u
.meas tran i_pwr_ma avg par('1e3*i(vipwr)') from=15u to=19.5u
.meas tran vcasc_v avg v(vcasc) from=15u to=19.5u
.meas tran vdrv_v avg v(vdrv) from=15u to=19.5u
.meas tran vgd_v avg v(vgd) from=15u to=19.5u
.meas tran vgp_v avg v(vgp) from=15u to=19.5u
.meas tran vmid_v avg v(mid) from=15u to=19.5u

* take the block's own power: both supply pins less the driver current that VDRV passes on
.meas tran p_bias_mw avg par('1e3*(v(vdd_b)*(i(vivdd)-i(vidrv))+v(vpa_b)*i(vivpa))') from=15u to=19.5u

* measure power-down over 27-30 us, both supplies and the stand-ins
.meas tran i_pd_ua avg par('1e6*(i(vivdd)+i(vivpa)+i(vipwr))') from=27u to=30u
.meas tran vcasc_pd_v max v(vcasc) from=27u to=30u
.meas tran vdrv_pd_v max v(vdrv) from=27u to=30u
.meas tran vgd_pd_v max v(vgd) from=27u to=30u
.meas tran vgp_pd_v max v(vgp) from=27u to=30u

* measure again after the PD release at 30 us
.meas tran i_drv_release_ma avg par('1e3*i(vidrv)') from=37u to=39.5u
.meas tran i_pwr_release_ma avg par('1e3*i(vipwr)') from=37u to=39.5u

* measure with VDD absent and VDDPA up
.meas tran vcasc_novdd_v max v(vcasc) from=45u to=60u
.meas tran i_novdd_ua avg par('1e6*(i(vivpa)+i(vipwr))') from=50u to=60u

.control
set num_threads=1
.endc
.end
