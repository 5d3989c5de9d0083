Stebra quiescent dissipation, no drive
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/stebra.spice
.include stebra_fixture.inc
.param vdd=1.8 vddpa=3.3
Vband band_s 0 0
Vpd pd_s 0 0
.include clock.inc
.include ../build/ctrl/stebra_ctrl_digital_b0.spice
Rsource rfin 0 50
Rload rfout 0 50
* take the idle current from a transient: a failed operating point would pass unseen
.tran 1n 500n
.meas tran p_vdd avg par('-v(vdd)*i(vsvdd)') from=400n to=500n
.meas tran p_vddpa avg par('-v(vddpa)*i(vsvddpa)') from=400n to=500n
.meas tran pdiss_mw param='(p_vdd+p_vddpa)*1e3'
.meas tran pvdd_mw param='p_vdd*1e3'
.meas tran pvddpa_mw param='p_vddpa*1e3'
.meas tran mute_v max v(xdut.mute) from=400n to=500n
.meas tran idd_ma param='p_vdd/vdd*1e3'
.meas tran iddpa_ma param='p_vddpa/vddpa*1e3'
.control
set num_threads=1
.endc
.end
