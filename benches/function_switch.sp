Stebra from power-down, band 0 then band 1 through the BAND pin, -3 dBm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/stebra.spice
.include stebra_fixture.inc
.param vdd=1.8 vddpa=3.3
* PD falls at 20 ns; BAND rises at 2.4 us; the drive follows the band at the same instant
* The post takes the same two times as arguments. Band 0 is within 0.2 dB 1.9 us after PD's fall.
* After the band edge the sequencer mutes the bias, changes the code 6 clocks later, waits 75
* clocks for the switches to settle, and the bias starts again; band 1 is within 0.2 dB 3.9 us
* after the edge.
.param t_release=20n t_band=2.4u
Vpd pd_s 0 pwl(0 {vdd} {t_release} {vdd} {t_release+100p} 0)
Vband band_s 0 pwl(0 0 {t_band} 0 {t_band+100p} {vdd})
.include clock.inc
.include ../build/ctrl/stebra_ctrl_digital.spice
* -3 dBm available from 50 ohm: 0.4477 V open-circuit amplitude
Bsource rfin_s 0 v = 0.4477*(time < {t_band} ? sin(2*pi*915e6*time) : sin(2*pi*1750e6*(time-{t_band})))
Rsource rfin_s rfin 50
Rload rfout 0 50
* KLU solves the same equations faster than the default sparse solver
.options klu
.control
set num_threads=1
* Keep ngspice's usual truncation tolerance: XSPICE gates would cut it to 1, and the step limit of
* 32 steps a cycle at 1750 MHz already bounds the step. Against 12 ps and the cut tolerance, every
* figure moved by under a tenth of its margin (doc/failures.md).
set xtrtol=7
set wr_singlescale
set wr_vecnames

save v(rfout) v(pd) v(band) v(xdut.mute) v(xdut.omn_on) v(xdut.xbank.xbank.n3)
tran 17.86p 7u 0 17.86p
wrdata function_switch.txt v(rfout)
wrdata function_switch_control.txt v(xdut.mute) v(xdut.omn_on) v(xdut.xbank.xbank.n3)
.endc
.end
