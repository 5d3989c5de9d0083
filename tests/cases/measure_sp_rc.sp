Series 10 pF at port 1 of the ten dB pi attenuator
* S11 = Z / (Z + 100) with Z = 1 / (j w C), so |S11| = 1 / sqrt(1 + (100 w C)^2)
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
C1 p1 in 10p
R1 in 0 96.2475
R2 in out 71.1512
R3 out 0 96.2475
V2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 21 0.5e9 1.5e9
wrdata measure_sp_rc.txt frequency s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
