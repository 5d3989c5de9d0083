Ten dB resistive pi attenuator between two 50 ohm ports
* k = 10^(10/20): shunt R = 50 (k+1)/(k-1) = 96.2475, series R = 50 (k^2-1)/(2k) = 71.1512
V1 in 0 dc 0 ac 1 portnum 1 z0 50
R1 in 0 96.2475
R2 in out 71.1512
R3 out 0 96.2475
V2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 21 0.5e9 1.5e9
wrdata measure_sp_pi.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
