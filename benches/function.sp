Stebra function at -3 dBm, both bands through the BAND pin
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/stebra.spice
.include stebra_fixture.inc
.param vdd=1.8 vddpa=3.3
.param band=0 f0=915e6
* -3 dBm available from 50 ohm: 0.4477 V open-circuit amplitude
Vband band_s 0 {band*vdd}
Vpd pd_s 0 0
.include clock.inc
.include ../build/ctrl/stebra_ctrl_digital_band.spice
Vsource rfin_s 0 dc 0 sin(0 0.4477 {f0})
Rsource rfin_s rfin 50
Rload rfout 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* band 0 at 915 MHz, 60 cycles
alterparam band=0
alterparam f0=915e6
reset
tran 20p 65.6n 0 20p
wrdata function_b0.txt v(rfout) v(xdut.mute)
* band 1 at 1750 MHz, 70 cycles
alterparam band=1
alterparam f0=1750e6
reset
tran 10p 40n 0 10p
wrdata function_b1.txt v(rfout) v(xdut.mute)
.endc
.end
