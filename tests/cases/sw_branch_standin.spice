* Stand-in cells for the sw_branch measurement test, written for tests/benches/sw_branch.test
* Each sw is a known series R and C between D and S (parameters r and c); its gate, well and
* deep n-well nodes exist so that the deck's probes find them. swdrv is two resistors.
.subckt sw D S G SB VDD VSS PW DNW
R1 D m {r_standin}
C1 m S {c_standin}
RG G GI 1k
RGG GI VSS 1meg
RP PW VSS 1k
RN DNW VDD 1k
RSB SB VSS 1meg
.ends sw
.subckt swdrv ON PD G SB VDD VSS
R1 G VSS 10k
R2 SB VSS 10k
.ends swdrv
