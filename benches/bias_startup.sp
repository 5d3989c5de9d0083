Bias generator start-up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddpa=3.3

* set the lowest supplies, where a ramp counts as arrived
.param vdd_min=1.62 vddpa_min=3.0 t_end=2.1m

.subckt bias VDD VDDPA VSS PD VGD VGP VCASC VDRV
.include ../build/xschem/bias.spice
.ends

* build one block with leads and stand-ins; the stand-in currents leave through ports for sensing
.subckt rig vdd_s vpa_s pd_s drv_a drv_b pwr_a pwr_b
Lvdd vdd_s vdd_l 1n
Rvdd vdd_l vdd 0.2
Lvpa vpa_s vpa_l 1n
Rvpa vpa_l vddpa 0.2
Lgnd vss vss_l 0.1n
Rgnd vss_l 0 0.05
Rpd pd_s pd 50
Xbias vdd vddpa vss pd vgd vgp vcasc drv_a bias
Rgd vgd gd 5k
Ldrv drv_b dl 6n
Rldrv dl dd 2.268
XMD dd gd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Rgp vgp gp 5k
XMB mid gp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=800 nf=160 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT1 dp vcasc mid vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=600 nf=120 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT2 dp vcasc mid vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=600 nf=120 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Rvpa_pwr vddpa pwr_a 1m
Lpwr pwr_b pl 5n
Rlpwr pl dp 1.89
.ends

* force the operating point: supplies up from the start, reference nodes preset to the running state
Vdd_ref dd_ref 0 {vdd}
Vpa_ref pa_ref 0 {vddpa}
Vpd_ref pd_ref 0 0
Xref dd_ref pa_ref pd_ref drv_a_ref drv_b_ref pwr_a_ref pwr_b_ref rig
Vdrv_ref drv_a_ref drv_b_ref 0
Vpwr_ref pwr_a_ref pwr_b_ref 0
.ic v(xref.vdd_l)={vdd} v(xref.vdd)={vdd} v(xref.vpa_l)={vddpa} v(xref.vddpa)={vddpa}
.ic v(xref.xbias.ref_p)=0.69 v(xref.xbias.ref_a)=0.59 v(xref.xbias.ref_b)=1.32 v(xref.xbias.ref_s)=0.075

* ramp VDD first, 1 us ramps
Vdd_dd_1u dd_dd_1u 0 PWL(0 0 1u 0 '1u+1u' {vdd})
Vpa_dd_1u pa_dd_1u 0 PWL(0 0 3u 0 '3u+1u' {vddpa})
Vpd_dd_1u pd_dd_1u 0 0
.param t0_dd_1u='max(1u+1u*vdd_min/vdd, 3u+1u*vddpa_min/vddpa)'
Xdd_1u dd_dd_1u pa_dd_1u pd_dd_1u drv_a_dd_1u drv_b_dd_1u pwr_a_dd_1u pwr_b_dd_1u rig
Vdrv_dd_1u drv_a_dd_1u drv_b_dd_1u 0
Vpwr_dd_1u pwr_a_dd_1u pwr_b_dd_1u 0
Vflag_dd_1u flag_dd_1u 0 PWL(0 1 t0_dd_1u 1 't0_dd_1u+1n' 0 't_end-2u' 0 't_end-2u+1n' -1)

* ramp VDDPA first, 1 us ramps
Vdd_pa_1u dd_pa_1u 0 PWL(0 0 3u 0 '3u+1u' {vdd})
Vpa_pa_1u pa_pa_1u 0 PWL(0 0 1u 0 '1u+1u' {vddpa})
Vpd_pa_1u pd_pa_1u 0 0
.param t0_pa_1u='max(3u+1u*vdd_min/vdd, 1u+1u*vddpa_min/vddpa)'
Xpa_1u dd_pa_1u pa_pa_1u pd_pa_1u drv_a_pa_1u drv_b_pa_1u pwr_a_pa_1u pwr_b_pa_1u rig
Vdrv_pa_1u drv_a_pa_1u drv_b_pa_1u 0
Vpwr_pa_1u pwr_a_pa_1u pwr_b_pa_1u 0
Vflag_pa_1u flag_pa_1u 0 PWL(0 1 t0_pa_1u 1 't0_pa_1u+1n' 0 't_end-2u' 0 't_end-2u+1n' -1)

* ramp both together over 1 us
Vdd_both_1u dd_both_1u 0 PWL(0 0 1u 0 '1u+1u' {vdd})
Vpa_both_1u pa_both_1u 0 PWL(0 0 1u 0 '1u+1u' {vddpa})
Vpd_both_1u pd_both_1u 0 0
.param t0_both_1u='max(1u+1u*vdd_min/vdd, 1u+1u*vddpa_min/vddpa)'
Xboth_1u dd_both_1u pa_both_1u pd_both_1u drv_a_both_1u drv_b_both_1u pwr_a_both_1u pwr_b_both_1u rig
Vdrv_both_1u drv_a_both_1u drv_b_both_1u 0
Vpwr_both_1u pwr_a_both_1u pwr_b_both_1u 0
Vflag_both_1u flag_both_1u 0 PWL(0 1 t0_both_1u 1 't0_both_1u+1n' 0 't_end-2u' 0 't_end-2u+1n' -1)

* ramp VDD first, 1 ms ramps
Vdd_dd_1m dd_dd_1m 0 PWL(0 0 10u 0 '10u+1m' {vdd})
Vpa_dd_1m pa_dd_1m 0 PWL(0 0 1.01m 0 '1.01m+1m' {vddpa})
Vpd_dd_1m pd_dd_1m 0 0
.param t0_dd_1m='max(10u+1m*vdd_min/vdd, 1.01m+1m*vddpa_min/vddpa)'
Xdd_1m dd_dd_1m pa_dd_1m pd_dd_1m drv_a_dd_1m drv_b_dd_1m pwr_a_dd_1m pwr_b_dd_1m rig
Vdrv_dd_1m drv_a_dd_1m drv_b_dd_1m 0
Vpwr_dd_1m pwr_a_dd_1m pwr_b_dd_1m 0
Vflag_dd_1m flag_dd_1m 0 PWL(0 1 t0_dd_1m 1 't0_dd_1m+1n' 0 't_end-2u' 0 't_end-2u+1n' -1)

* ramp VDDPA first, 1 ms ramps
Vdd_pa_1m dd_pa_1m 0 PWL(0 0 1.01m 0 '1.01m+1m' {vdd})
Vpa_pa_1m pa_pa_1m 0 PWL(0 0 10u 0 '10u+1m' {vddpa})
Vpd_pa_1m pd_pa_1m 0 0
.param t0_pa_1m='max(1.01m+1m*vdd_min/vdd, 10u+1m*vddpa_min/vddpa)'
Xpa_1m dd_pa_1m pa_pa_1m pd_pa_1m drv_a_pa_1m drv_b_pa_1m pwr_a_pa_1m pwr_b_pa_1m rig
Vdrv_pa_1m drv_a_pa_1m drv_b_pa_1m 0
Vpwr_pa_1m pwr_a_pa_1m pwr_b_pa_1m 0
Vflag_pa_1m flag_pa_1m 0 PWL(0 1 t0_pa_1m 1 't0_pa_1m+1n' 0 't_end-2u' 0 't_end-2u+1n' -1)

* ramp both together over 1 ms
Vdd_both_1m dd_both_1m 0 PWL(0 0 10u 0 '10u+1m' {vdd})
Vpa_both_1m pa_both_1m 0 PWL(0 0 10u 0 '10u+1m' {vddpa})
Vpd_both_1m pd_both_1m 0 0
.param t0_both_1m='max(10u+1m*vdd_min/vdd, 10u+1m*vddpa_min/vddpa)'
Xboth_1m dd_both_1m pa_both_1m pd_both_1m drv_a_both_1m drv_b_both_1m pwr_a_both_1m pwr_b_both_1m rig
Vdrv_both_1m drv_a_both_1m drv_b_both_1m 0
Vpwr_both_1m pwr_a_both_1m pwr_b_both_1m 0
Vflag_both_1m flag_both_1m 0 PWL(0 1 t0_both_1m 1 't0_both_1m+1n' 0 't_end-2u' 0 't_end-2u+1n' -1)

* pulse PD for 20 ns while running
Vdd_pd_20n dd_pd_20n 0 PWL(0 0 1u 0 '1u+1u' {vdd})
Vpa_pd_20n pa_pd_20n 0 PWL(0 0 1u 0 '1u+1u' {vddpa})
Vpd_pd_20n pd_pd_20n 0 PWL(0 0 20u 0 20.0001u 1.8 20.02u 1.8 '20.02u+0.1n' 0)
.param t0_pd_20n='20.02u+1n'
Xpd_20n dd_pd_20n pa_pd_20n pd_pd_20n drv_a_pd_20n drv_b_pd_20n pwr_a_pd_20n pwr_b_pd_20n rig
Vdrv_pd_20n drv_a_pd_20n drv_b_pd_20n 0
Vpwr_pd_20n pwr_a_pd_20n pwr_b_pd_20n 0
Vflag_pd_20n flag_pd_20n 0 PWL(0 1 t0_pd_20n 1 't0_pd_20n+1n' 0 't_end-2u' 0 't_end-2u+1n' -1)

* pulse PD for 200 ns while running
Vdd_pd_200n dd_pd_200n 0 PWL(0 0 1u 0 '1u+1u' {vdd})
Vpa_pd_200n pa_pd_200n 0 PWL(0 0 1u 0 '1u+1u' {vddpa})
Vpd_pd_200n pd_pd_200n 0 PWL(0 0 30u 0 30.0001u 1.8 30.2u 1.8 '30.2u+0.1n' 0)
.param t0_pd_200n='30.2u+1n'
Xpd_200n dd_pd_200n pa_pd_200n pd_pd_200n drv_a_pd_200n drv_b_pd_200n pwr_a_pd_200n pwr_b_pd_200n rig
Vdrv_pd_200n drv_a_pd_200n drv_b_pd_200n 0
Vpwr_pd_200n pwr_a_pd_200n pwr_b_pd_200n 0
Vflag_pd_200n flag_pd_200n 0 PWL(0 1 t0_pd_200n 1 't0_pd_200n+1n' 0 't_end-2u' 0 't_end-2u+1n' -1)

* pulse PD for 2 us while running
Vdd_pd_2u dd_pd_2u 0 PWL(0 0 1u 0 '1u+1u' {vdd})
Vpa_pd_2u pa_pd_2u 0 PWL(0 0 1u 0 '1u+1u' {vddpa})
Vpd_pd_2u pd_pd_2u 0 PWL(0 0 40u 0 40.0001u 1.8 42u 1.8 '42u+0.1n' 0)
.param t0_pd_2u='42u+1n'
Xpd_2u dd_pd_2u pa_pd_2u pd_pd_2u drv_a_pd_2u drv_b_pd_2u pwr_a_pd_2u pwr_b_pd_2u rig
Vdrv_pd_2u drv_a_pd_2u drv_b_pd_2u 0
Vpwr_pd_2u pwr_a_pd_2u pwr_b_pd_2u 0
Vflag_pd_2u flag_pd_2u 0 PWL(0 1 t0_pd_2u 1 't0_pd_2u+1n' 0 't_end-2u' 0 't_end-2u+1n' -1)

* hold PD through a 1 us ramp, release at 12 us
Vdd_pd_hold dd_pd_hold 0 PWL(0 0 1u 0 '1u+1u' {vdd})
Vpa_pd_hold pa_pd_hold 0 PWL(0 0 1u 0 '1u+1u' {vddpa})
Vpd_pd_hold pd_pd_hold 0 PWL(0 1.8 12u 1.8 12.0001u 0)
.param t0_pd_hold='12.001u'
Xpd_hold dd_pd_hold pa_pd_hold pd_pd_hold drv_a_pd_hold drv_b_pd_hold pwr_a_pd_hold pwr_b_pd_hold rig
Vdrv_pd_hold drv_a_pd_hold drv_b_pd_hold 0
Vpwr_pd_hold pwr_a_pd_hold pwr_b_pd_hold 0
Vflag_pd_hold flag_pd_hold 0 PWL(0 1 t0_pd_hold 1 't0_pd_hold+1n' 0 't_end-2u' 0 't_end-2u+1n' -1)

.options method=gear
.tran 10n {t_end} 0 0.5u uic

* read the reference currents at the end of the run
.meas tran i_ref_drv_ma avg par('1e3*i(vdrv_ref)') from='t_end-50u' to='t_end-5u'
.meas tran i_ref_pwr_ma avg par('1e3*i(vpwr_ref)') from='t_end-50u' to='t_end-5u'

* time each case to 90% of the reference, from the later supply at its minimum or from PD release
* A flag source holds each expression low before t0 and forces a last rise 2 us before the end,
* so a case that never arrives reads nearly the whole remaining run instead of failing.
* A PD case starts 1 ns after its release edge, so that no two breakpoints coincide.
.meas tran t_drv_dd_1u when par('i(vdrv_dd_1u)-0.9*i(vdrv_ref)-v(flag_dd_1u)')=0 rise=last from=0 to=t_end
.meas tran t_pwr_dd_1u when par('i(vpwr_dd_1u)-0.9*i(vpwr_ref)-v(flag_dd_1u)')=0 rise=last from=0 to=t_end
.meas tran t_drv_pa_1u when par('i(vdrv_pa_1u)-0.9*i(vdrv_ref)-v(flag_pa_1u)')=0 rise=last from=0 to=t_end
.meas tran t_pwr_pa_1u when par('i(vpwr_pa_1u)-0.9*i(vpwr_ref)-v(flag_pa_1u)')=0 rise=last from=0 to=t_end
.meas tran t_drv_both_1u when par('i(vdrv_both_1u)-0.9*i(vdrv_ref)-v(flag_both_1u)')=0 rise=last from=0 to=t_end
.meas tran t_pwr_both_1u when par('i(vpwr_both_1u)-0.9*i(vpwr_ref)-v(flag_both_1u)')=0 rise=last from=0 to=t_end
.meas tran t_drv_dd_1m when par('i(vdrv_dd_1m)-0.9*i(vdrv_ref)-v(flag_dd_1m)')=0 rise=last from=0 to=t_end
.meas tran t_pwr_dd_1m when par('i(vpwr_dd_1m)-0.9*i(vpwr_ref)-v(flag_dd_1m)')=0 rise=last from=0 to=t_end
.meas tran t_drv_pa_1m when par('i(vdrv_pa_1m)-0.9*i(vdrv_ref)-v(flag_pa_1m)')=0 rise=last from=0 to=t_end
.meas tran t_pwr_pa_1m when par('i(vpwr_pa_1m)-0.9*i(vpwr_ref)-v(flag_pa_1m)')=0 rise=last from=0 to=t_end
.meas tran t_drv_both_1m when par('i(vdrv_both_1m)-0.9*i(vdrv_ref)-v(flag_both_1m)')=0 rise=last from=0 to=t_end
.meas tran t_pwr_both_1m when par('i(vpwr_both_1m)-0.9*i(vpwr_ref)-v(flag_both_1m)')=0 rise=last from=0 to=t_end
.meas tran t_drv_pd_20n when par('i(vdrv_pd_20n)-0.9*i(vdrv_ref)-v(flag_pd_20n)')=0 rise=last from=0 to=t_end
.meas tran t_pwr_pd_20n when par('i(vpwr_pd_20n)-0.9*i(vpwr_ref)-v(flag_pd_20n)')=0 rise=last from=0 to=t_end
.meas tran t_drv_pd_200n when par('i(vdrv_pd_200n)-0.9*i(vdrv_ref)-v(flag_pd_200n)')=0 rise=last from=0 to=t_end
.meas tran t_pwr_pd_200n when par('i(vpwr_pd_200n)-0.9*i(vpwr_ref)-v(flag_pd_200n)')=0 rise=last from=0 to=t_end
.meas tran t_drv_pd_2u when par('i(vdrv_pd_2u)-0.9*i(vdrv_ref)-v(flag_pd_2u)')=0 rise=last from=0 to=t_end
.meas tran t_pwr_pd_2u when par('i(vpwr_pd_2u)-0.9*i(vpwr_ref)-v(flag_pd_2u)')=0 rise=last from=0 to=t_end
.meas tran t_drv_pd_hold when par('i(vdrv_pd_hold)-0.9*i(vdrv_ref)-v(flag_pd_hold)')=0 rise=last from=0 to=t_end
.meas tran t_pwr_pd_hold when par('i(vpwr_pd_hold)-0.9*i(vpwr_ref)-v(flag_pd_hold)')=0 rise=last from=0 to=t_end

* compare the final currents with the reference
.meas tran e_drv_dd_1u avg par('100*abs(i(vdrv_dd_1u)-i(vdrv_ref))/i(vdrv_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_pwr_dd_1u avg par('100*abs(i(vpwr_dd_1u)-i(vpwr_ref))/i(vpwr_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_drv_pa_1u avg par('100*abs(i(vdrv_pa_1u)-i(vdrv_ref))/i(vdrv_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_pwr_pa_1u avg par('100*abs(i(vpwr_pa_1u)-i(vpwr_ref))/i(vpwr_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_drv_both_1u avg par('100*abs(i(vdrv_both_1u)-i(vdrv_ref))/i(vdrv_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_pwr_both_1u avg par('100*abs(i(vpwr_both_1u)-i(vpwr_ref))/i(vpwr_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_drv_dd_1m avg par('100*abs(i(vdrv_dd_1m)-i(vdrv_ref))/i(vdrv_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_pwr_dd_1m avg par('100*abs(i(vpwr_dd_1m)-i(vpwr_ref))/i(vpwr_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_drv_pa_1m avg par('100*abs(i(vdrv_pa_1m)-i(vdrv_ref))/i(vdrv_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_pwr_pa_1m avg par('100*abs(i(vpwr_pa_1m)-i(vpwr_ref))/i(vpwr_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_drv_both_1m avg par('100*abs(i(vdrv_both_1m)-i(vdrv_ref))/i(vdrv_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_pwr_both_1m avg par('100*abs(i(vpwr_both_1m)-i(vpwr_ref))/i(vpwr_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_drv_pd_20n avg par('100*abs(i(vdrv_pd_20n)-i(vdrv_ref))/i(vdrv_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_pwr_pd_20n avg par('100*abs(i(vpwr_pd_20n)-i(vpwr_ref))/i(vpwr_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_drv_pd_200n avg par('100*abs(i(vdrv_pd_200n)-i(vdrv_ref))/i(vdrv_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_pwr_pd_200n avg par('100*abs(i(vpwr_pd_200n)-i(vpwr_ref))/i(vpwr_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_drv_pd_2u avg par('100*abs(i(vdrv_pd_2u)-i(vdrv_ref))/i(vdrv_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_pwr_pd_2u avg par('100*abs(i(vpwr_pd_2u)-i(vpwr_ref))/i(vpwr_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_drv_pd_hold avg par('100*abs(i(vdrv_pd_hold)-i(vdrv_ref))/i(vdrv_ref)') from='t_end-50u' to='t_end-5u'
.meas tran e_pwr_pd_hold avg par('100*abs(i(vpwr_pd_hold)-i(vpwr_ref))/i(vpwr_ref)') from='t_end-50u' to='t_end-5u'

* take the worst case
.meas tran t90_us param='1e6*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(t_drv_dd_1u-t0_dd_1u,t_pwr_dd_1u-t0_dd_1u),t_drv_pa_1u-t0_pa_1u),t_pwr_pa_1u-t0_pa_1u),t_drv_both_1u-t0_both_1u),t_pwr_both_1u-t0_both_1u),t_drv_dd_1m-t0_dd_1m),t_pwr_dd_1m-t0_dd_1m),t_drv_pa_1m-t0_pa_1m),t_pwr_pa_1m-t0_pa_1m),t_drv_both_1m-t0_both_1m),t_pwr_both_1m-t0_both_1m),t_drv_pd_20n-t0_pd_20n),t_pwr_pd_20n-t0_pd_20n),t_drv_pd_200n-t0_pd_200n),t_pwr_pd_200n-t0_pd_200n),t_drv_pd_2u-t0_pd_2u),t_pwr_pd_2u-t0_pd_2u),t_drv_pd_hold-t0_pd_hold),t_pwr_pd_hold-t0_pd_hold)'
.meas tran final_err_pct param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(e_drv_dd_1u,e_pwr_dd_1u),e_drv_pa_1u),e_pwr_pa_1u),e_drv_both_1u),e_pwr_both_1u),e_drv_dd_1m),e_pwr_dd_1m),e_drv_pa_1m),e_pwr_pa_1m),e_drv_both_1m),e_pwr_both_1m),e_drv_pd_20n),e_pwr_pd_20n),e_drv_pd_200n),e_pwr_pd_200n),e_drv_pd_2u),e_pwr_pd_2u),e_drv_pd_hold),e_pwr_pd_hold)'

.control
set num_threads=1
.endc
.end
