* Stebra bench fixture
* Each deck defines the sources band_s, pd_s, clk_s and rst_s and its RF ports; the fixture adds the package's
* share: 1 nH + 0.2 ohm in each supply and 0.1 nH + 0.05 ohm in each ground.

* supplies (PWL, so that a bench can alter them into ramps)
Vsvdd vdd_s 0 pwl(0 {vdd} 1 {vdd})
Lvdd vdd_s vdd_l 1n
Rvdd vdd_l vdd 0.2
Vsvddpa vddpa_s 0 pwl(0 {vddpa} 1 {vddpa})
Lvddpa vddpa_s vddpa_l 1n
Rvddpa vddpa_l vddpa 0.2

* grounds
Lvss vss vss_l 0.1n
Rvss vss_l 0 0.05
Lvsspa vsspa vsspa_l 0.1n
Rvsspa vsspa_l 0 0.05

* logic pins through 50 ohm
Rband band_s band 50
Rpd pd_s pd 50
Rclk clk_s clk 50
Rrst rst_s rst_n 50

* the macro
Xdut rfin rfout band pd clk rst_n vdd vddpa vss vsspa stebra
