* coil: lumped off-core inductor
* Rs = 0.378 ohm/nH in series, Rp = 167 ohm/nH across: Q 10.0 at 915 and 1750 MHz,
* 10.5 at 1.27 GHz and 6.7 at 3.5 GHz. The value ind is in henry.
.subckt coil a b ind=1e-9
L1 a m {ind}
R1 m b {0.378*ind*1e9}
R2 a b {167*ind*1e9}
.ends coil
