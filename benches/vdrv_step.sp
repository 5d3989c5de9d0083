VDRV load step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddpa=3.3

.subckt bias VDD VDDPA VSS PD VGD VGP VCASC VDRV
.include ../build/xschem/bias.spice
.ends

* build one block with its leads and stand-ins; VDRV carries only the bench load
.subckt rig vdrv
Vsvdd vdd_s 0 {vdd}
Lvdd vdd_s vdd_l 1n
Rvdd vdd_l vdd 0.2
Vsvpa vpa_s 0 {vddpa}
Lvpa vpa_s vpa_l 1n
Rvpa vpa_l vddpa 0.2
Lgnd vss vss_l 0.1n
Rgnd vss_l 0 0.05
Vspd pd_s 0 0
Rpd pd_s pd 50
Xbias vdd vddpa vss pd vgd vgp vcasc vdrv bias

* hold the driver stand-in's drain apart, so that it loads VGD only
Rgd vgd gd 5k
Vdd_drv dd 0 0.8
XMD dd gd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* load VGP and VCASC with the power stage stand-in
Rgp vgp gp 5k
XMB mid gp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=800 nf=160 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT1 dp vcasc mid vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=600 nf=120 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT2 dp vcasc mid vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=600 nf=120 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Lpwr vddpa pl 5n
Rlpwr pl dp 1.89
.ends

* step one copy, and hold two copies at 12 mA and 2 mA as the settled references
* The held copies give the final value of each step at every instant, so settling is measured
* against a simulated level rather than a guessed one.
Xstep vdrv_step rig
Istep vdrv_step 0 PWL(0 2m 2u 2m 2.001u 12m 4u 12m 4.001u 2m 6u 2m)
Xhigh vdrv_high rig
Ihigh vdrv_high 0 12m
Xlow vdrv_low rig
Ilow vdrv_low 0 2m

.tran 0.1n 6u

* read the level at each end
.meas tran vdrv_v avg v(vdrv_step) from=3.5u to=3.99u
.meas tran vdrv_low_v avg v(vdrv_step) from=1.5u to=1.99u

* read the follower's gate drive at 12 mA: VDD less its gate, and less its replica's drain
.meas tran gate_drive_v avg par('v(xhigh.vdd)-v(xhigh.xbias.follower_gate)') from=3.5u to=3.99u
.meas tran replica_drive_v avg par('v(xhigh.vdd)-v(xhigh.xbias.replica_drain)') from=3.5u to=3.99u

* take the largest departure from the settled 2 mA level
.meas tran vdrv_dev_mv max par('1e3*abs(v(vdrv_step)-v(vdrv_low))') from=1.9u to=6u

* find the last exit from a 10 mV band around each final level
.meas tran t_rise when par('abs(v(vdrv_step)-v(vdrv_high))')=0.01 cross=last from=2u to=3.99u
.meas tran t_fall when par('abs(v(vdrv_step)-v(vdrv_low))')=0.01 cross=last from=4u to=6u
.meas tran vdrv_settle_ns param='1e9*max(t_rise-2u, t_fall-4u)'

.control
set num_threads=1
.endc
.end
