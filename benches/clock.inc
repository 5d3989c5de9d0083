* Stebra control clock and reset
* 32 MHz with 1 ns edges through the fixture's 50 ohm; the first edge waits 10 ns, so that the
* operating point sees CLK low and the forced state held in the flops' slave latches.
Vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 14.625n 31.25n)
Vrst rst_s 0 {vdd}
