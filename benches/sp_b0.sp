Stebra S-parameters, band 0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/stebra.spice
.include stebra_fixture.inc
.param vdd=1.8 vddpa=3.3
Vband band_s 0 0
Vpd pd_s 0 0
* the sequencer released in this band, the clock low at the operating point
.include clock.inc
.include ../build/ctrl/stebra_ctrl_digital_b0.spice
Vin rfin 0 dc 0 ac 1 portnum 1 z0 50
Vout rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin 1181 0.1e9 6e9
set wr_singlescale
set wr_vecnames
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
op
wrdata mute.txt v(xdut.mute)
.endc
.end
