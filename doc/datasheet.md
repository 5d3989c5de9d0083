<!-- Written by flow/datasheet.tcl from the sign-off runs of commit c3ad1b7 (2026-12-23) in build/signoff/stebra and build/signoff/stebra_core and the model's sweeps in build/model/sweeps; make datasheet rewrites it -->

# Stebra datasheet

Stebra is a band-switchable class-AB power amplifier macro for a multiband IoT radio in SKY130. It delivers at least 14 dBm at 1 dB compression in band 0 (902 to 928 MHz) and band 1 (1710 to 1785 MHz) from one 50 ohm input to one 50 ohm output. A common-source driver on the 1.8 V supply feeds a cascode power stage (nfet_01v8 under nfet_g5v0d10v5) on 3.0 to 3.6 V. The input match and the output L-match retune with switched MIM capacitors. Each switch is an nfet_01v8 in its own deep n-well with a resistively floated body, a resistive gate feed and a balanced DC path, and the output bank stacks two of them in its branch. Every coil is a lumped model with a Q of 10 and is placed outside the drawn core.

You select the band with BAND and power the amplifier down with PD. A replica bias generator sets the driver's and the power stage's currents and starts by itself when PD is released or a supply ramps up. A clocked sequencer runs every band change: it mutes the bias, changes the switch code 6 clocks later, waits for the switches to settle (24 clocks of 32 MHz when they turn on, 75 when they turn off) and releases the bias. PD mutes the bias at once, without the clock, and after PD falls the sequencer loads the present BAND before it releases the bias.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| RFIN | input | RF | 50 ohm, DC-blocked inside, with a 10 kohm DC return to ground |
| RFOUT | output | RF | 50 ohm, DC-blocked inside, with a 10 kohm DC return to ground |
| BAND | input | VDD | 0 selects 902 to 928 MHz, 1 selects 1710 to 1785 MHz |
| PD | input | VDD | 1 turns the bias and the switch drivers off, without the clock; the PD current of Performance is with CLK stopped; a running CLK adds the logic's clocked current |
| CLK | input | VDD | sequencer clock, at most 32 MHz; start-up within 5 us needs about 28 MHz or more |
| RST_N | input | VDD | 0 resets the sequencer into its muted state |
| VDD | supply | 1.62 to 1.98 V | driver, bias, switch drivers, control logic |
| VDDPA | supply | 3.0 to 3.6 V | power stage and the bias block's VCASC leg |
| VSS | ground | | driver, bias, control logic, input match |
| VSSPA | ground | | power stage, output network, output bank |

BAND, PD and RST_N pass 20 kohm and 0.5 pF inside, so edges faster than about 10 ns are smoothed; CLK passes 2 kohm and 0.5 pF.

## Operating corners

The sign-off runs take every row at four corners of process, supply and temperature, unless the row names fewer. The resistors and capacitors move with the process at the slow and fast corners.

| Corner | Process | VDD (V) | VDDPA (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | typical | 1.8 | 3.3 | 27 | typical |
| ss_hot | slow | 1.62 | 3.0 | 85 | high |
| ss_cold | slow | 1.62 | 3.0 | -20 | high |
| ff_cold | fast | 1.98 | 3.6 | -20 | low |

Leakage, and with it the PD current, is highest at fast and hot, which these corners leave out.

## Performance

Figures come from `signoff run signoff/stebra.toml` (PASS, 2026-12-23) and `signoff run signoff/stebra_core.toml` (PASS, 2026-12-23), both on commit c3ad1b7.

The Source column names the netlist that each row ran. In the whole-amplifier benches the power stage `pwr` and the output bank `omn_bank` run from their extracted layout with the fingers folded, and every other block from its schematic with estimated wire loads. The control logic is synthesised to the kit's standard cells. `sp_b0`, `sp_b1`, `quiescent`, `function`, `function_switch`, `startup`, `model` and the drive searches of `ls_b0` and `ls_b1` run it as XSPICE models of those cells, with only the three cells that drive MUTE, IMN_ON and OMN_ON as transistors, and the XSPICE models draw no current from the logic's divided rail. Only the run of `ls_b0` and `ls_b1` 3 dB beyond compression takes every cell of the logic as transistors. signoff calls such a mixed run "on the schematic" in its status. The rows of the drawn core run `pwr` and `omn_bank` alone from their extraction. The model rows come from the Verilog-A model, and the logic rows from the RTL bench and the stock OpenROAD flow. A blank cell is a corner that the row does not run at, and a row without figures has not run yet (see Pending items).

### Rows of the specification

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Unit | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|---|
| S21 at 915 MHz, band 0 | at least 18 | 22.8 | 21.59 | 24.26 | 25.24 | dB | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| S21 at 1750 MHz, band 1 | at least 18 | 24.23 | 23.59 | 26.08 | 25.52 | dB | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Gain compression at 14 dBm output, 915 MHz, band 0 | at most 1 | -0.5822 | -0.4929 | -0.3667 | 0.09807 | dB | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Gain compression at 14 dBm output, 1750 MHz, band 1 | at most 1 | -0.3826 | -0.1163 | -0.3544 | 0.285 | dB | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| PAE at 14 dBm output, 915 MHz, band 0 | at least 18 | 22.61 | 23.86 | 24 | 21.04 | % | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| PAE at 14 dBm output, 1750 MHz, band 1 | at least 18 | 21.11 | 22.06 | 22.31 | 20.29 | % | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| S11, worst across 902 to 928 MHz, band 0 | at most -8 | -11.37 | -10.08 | -10.46 | -12.71 | dB | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| S11, worst across 1710 to 1785 MHz, band 1 | at most -8 | -12.45 | -13.39 | -12.67 | -11.3 | dB | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Rollett K, least from 100 MHz to 6 GHz, band 0 state | at least 1 | 39.51 | 38.9 | 29.98 | 33.64 |  | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Rollett K, least from 100 MHz to 6 GHz, band 1 state | at least 1 | 20.25 | 16.35 | 12.61 | 24.65 |  | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Peak \|Vgs\| and \|Vds\| of every 1.8 V device, drive 3 dB beyond the 1 dB compression point, 915 MHz | at most 2 | 1.8 | 1.69 | 1.695 | 1.98 | V | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Peak \|Vgs\| and \|Vds\| of every 1.8 V device, drive 3 dB beyond the 1 dB compression point, 1750 MHz | at most 2 | 1.81 | 1.63 | 1.65 | 1.986 | V | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Quiescent dissipation, all supplies, no drive, at typical with mismatch | at most 230 | 41.74 to 47.03 (12 samples) |  |  |  | mW | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Two-tone IM3 at 5 dBm output per tone, model, band 0 | at most -30 | -34.49 | -32.28 | -36.71 | -50.39 | dBc | the Verilog-A model | stebra, c3ad1b7, 2026-12-23 | met on the schematic (stretch) |
| Two-tone IM3 at 5 dBm output per tone, model, band 1 | at most -30 | -41.52 | -36.43 | -43.59 | -44.89 | dBc | the Verilog-A model | stebra, c3ad1b7, 2026-12-23 | met on the schematic (stretch) |
| Second harmonic at 14 dBm output, 915 MHz, transistors | at most -30 | -20.79 | -17.81 | -18.55 | -19.18 | dBc | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | missed on the schematic (stretch) |
| Second harmonic at 14 dBm output, 1750 MHz, transistors | at most -30 | -34.21 | -29.48 | -29.56 | -29.75 | dBc | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | missed on the schematic (stretch) |
| Whole circuit: output power at -3 dBm available drive, worst of both bands, band set through the BAND pin | at least 14 | 17.99 | 16.45 | 17.66 | 19.21 | dBm | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Whole circuit from PD release, band 0 then band 1 through the BAND pin: worst output power at -3 dBm drive | at least 14 | 18.11 |  |  |  | dBm | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| S21 at 915 MHz with mismatch, band 0 | at least 18 | 22.31 to 23.43 (12 samples) |  |  |  | dB | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| S21 at 1750 MHz with mismatch, band 1 | at least 18 | 23.8 to 24.76 (12 samples) |  |  |  | dB | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Stability factor mu, least from 100 MHz to 6 GHz, band 0 state | at least 1 | 1.056 | 1.062 | 1.062 | 1.05 |  | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Stability factor mu, least from 100 MHz to 6 GHz, band 1 state | at least 1 | 1.064 | 1.07 | 1.071 | 1.058 |  | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Time for the quiescent current to reach 90% of its final value, worst of PD release and supply ramp | at most 5 | 3.968 | 4.237 | 4.563 | 3.778 | us | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Model against transistors: \|output power difference\| at the drive that gives 14 dBm on transistors, band 0 | at most 1 | 0.1192 | 0.2309 | 0.08613 | 0.06804 | dB | the Verilog-A model | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Model against transistors: \|output power difference\| at the drive that gives 14 dBm on transistors, band 1 | at most 1 | 0.02692 | 0.2089 | 0.06536 | 0.001237 | dB | the Verilog-A model | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Control logic: failures of the self-checking bench around its reference model | at most 0 | 0 |  |  |  |  | the RTL bench (Verilator) | stebra, c3ad1b7, 2026-12-23 | met |
| Control logic: outputs that are unknown after reset, in Icarus | at most 0 | 0 |  |  |  |  | the RTL reset test (Icarus) | stebra, c3ad1b7, 2026-12-23 | met |
| Control logic: worst setup slack, slow and fast corners, 5% derate | at least 0 | 16.7 |  |  |  | ns | the stock OpenROAD flow | stebra, c3ad1b7, 2026-12-23 | met |
| Control logic: worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.0939 |  |  |  | ns | the stock OpenROAD flow | stebra, c3ad1b7, 2026-12-23 | met |
| Control logic: routing and antenna violations after the stock flow | at most 0 | 0 |  |  |  |  | the stock OpenROAD flow | stebra, c3ad1b7, 2026-12-23 | met |
| Power stage alone, extracted: peak \|Vgs\| and \|Vds\| of its 1.8 V device, drive 3 dB beyond the 1 dB compression point, each band's centre frequency into the output network's load | at most 2 | 1.657 | 1.693 | 1.697 | 1.586 | V | extracted omn_bank, pwr | stebra_core, c3ad1b7, 2026-12-23 | met |
| Output switch bank alone, extracted: peak \|Vgs\| and \|Vds\| of every switch device, both band states, at the port swing of 3 dB beyond the 1 dB compression point | at most 2 | 1.644 | 1.494 | 1.484 | 1.792 | V | extracted omn_bank | stebra_core, c3ad1b7, 2026-12-23 | met |

### The project's own rows

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Unit | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|---|
| Worst distance of a ramp's or PD pulse's final supply current from the forced operating point's | at most 10 | 0.0004291 | 0.001428 | 0.0004282 | 0.000201 | % | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Supply current of both supplies with PD held high and both supplies up, with CLK stopped; a running CLK adds the logic's clocked current | at most 10 | 5.713 | 4.709 | 4.646 | 7.294 | uA | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| VCASC with PD held high | at most 0.1 | 2.89e-07 | 2.41e-07 | 2.36e-07 | 3.68e-07 | V | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Highest VCASC with VDDPA up and VDD absent, held and during the ramps that bring VDDPA first | at most 0.1 | 0.04769 | 0.04047 | 0.04485 | 0.05609 | V | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| VDRV sourcing 12 mA | at least 0.7, at most 0.9 | 0.7785 | 0.7523 | 0.7901 | 0.8 | V | schematic bias | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Largest deviation of VDRV for a 2 to 12 mA load step with 1 ns edges | at most 100 | 78.76 | 94.71 | 67.88 | 66.71 | mV | schematic bias | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Settling of VDRV to within 10 mV after the load step | at most 100 | 1.179 | 1.367 | 1.124 | 1.058 | ns | schematic bias | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Change of the switch stack's slowest S/D node over the last 10 clocks before the mute's release, band 0 to 1 | at most 30 | 19.26 |  |  |  | mV | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Highest level of the sequencer's mute while the quiescent dissipation is measured | at most 0.2 | 0.0004494 | 0.000444 | 0.0004427 | 0.0004766 | V | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Peak \|Vgs\| and \|Vds\| of the 1.8 V devices across the VDD rail, 3 dB beyond compression, 915 MHz | at most 1.99 | 1.8 | 1.62 | 1.639 | 1.98 | V | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Peak \|Vgs\| and \|Vds\| of the 1.8 V devices across the VDD rail, 3 dB beyond compression, 1750 MHz | at most 1.99 | 1.81 | 1.63 | 1.65 | 1.986 | V | extracted omn_bank, pwr; schematic bias, drv, sw, swdrv | stebra, c3ad1b7, 2026-12-23 | met on the schematic |
| Output bank, band 1 (off), 3 dB beyond compression: lowest mean S/D level of the off switches | at least 0.5 | 0.8049 | 0.7245 | 0.7233 | 0.8852 | V | extracted omn_bank | stebra_core, c3ad1b7, 2026-12-23 | met |
| Output bank, band 1 (off), 3 dB beyond compression: power taken by the bank, worst 2f0 phase | at most 2 | 0.6746 | 0.4807 | 0.6855 | 0.7772 | mW | extracted omn_bank | stebra_core, c3ad1b7, 2026-12-23 | met |

## Large signal

The `ls_b0` and `ls_b1` benches drive the whole amplifier at 915 and 1750 MHz from a 50 ohm source into a 50 ohm load. Drive is the power available from the source, the small-signal gain is taken at -20 dBm drive, and each bench searches the drive for 14 dBm output and for 1 dB compression:

| Corner | Band | Small-signal gain (dB) | Output at 1 dB compression (dBm) | Drive for 14 dBm (dBm) | Compression at 14 dBm (dB) | PAE at 14 dBm (%) |
|---|---|---|---|---|---|---|
| tt | 0 | 23.07 | 17.71 | -9.67 | -0.58 | 22.6 |
| tt | 1 | 24.28 | 17.51 | -10.67 | -0.38 | 21.1 |
| ss_hot | 0 | 21.94 | 16.06 | -8.43 | -0.49 | 23.9 |
| ss_hot | 1 | 23.82 | 15.69 | -9.94 | -0.12 | 22.1 |
| ss_cold | 0 | 24.52 | 17.07 | -10.90 | -0.37 | 24.0 |
| ss_cold | 1 | 26.09 | 17.29 | -12.46 | -0.35 | 22.3 |
| ff_cold | 0 | 25.37 | 17.89 | -11.27 | 0.10 | 21.0 |
| ff_cold | 1 | 25.38 | 17.75 | -11.09 | 0.29 | 20.3 |

A negative compression means that the gain at 14 dBm output is above the small-signal gain.

## Output power, gain and PAE against drive

![Band 0 against drive](datasheet_drive_b0.png)

Band 0 from the model's compression sweeps at tt (solid) and at ff_cold (dashed), where the sign-off run reads the most compression at 14 dBm. The sweep files note: Model (build/model/stebra_pa.osdi) with model/cards/ff_cold.spice, band 0 at 915.0 MHz, commit 07956a8, run on 2026-12-23. Model (build/model/stebra_pa.osdi) with model/cards/tt.spice, band 0 at 915.0 MHz, commit 07956a8, run on 2026-12-23. pae_pct comes from the model's supply branch at VDDPA 3.3 V, which carries the DC power of both supplies and misses the transistor ramp's DC by up to 7%. pae_pct comes from the model's supply branch at VDDPA 3.6 V, which carries the DC power of both supplies and misses the transistor ramp's DC by up to 7%.

![Band 1 against drive](datasheet_drive_b1.png)

Band 1 from the model's compression sweeps at tt (solid) and at ff_cold (dashed), where the sign-off run reads the most compression at 14 dBm. The sweep files note: Model (build/model/stebra_pa.osdi) with model/cards/ff_cold.spice, band 1 at 1750.0 MHz, commit 07956a8, run on 2026-12-23. Model (build/model/stebra_pa.osdi) with model/cards/tt.spice, band 1 at 1750.0 MHz, commit 07956a8, run on 2026-12-23. pae_pct comes from the model's supply branch at VDDPA 3.3 V, which carries the DC power of both supplies and misses the transistor ramp's DC by up to 7%. pae_pct comes from the model's supply branch at VDDPA 3.6 V, which carries the DC power of both supplies and misses the transistor ramp's DC by up to 7%.

The model's two-tone sweeps give IM3 at 5 dBm output per tone, read between the sweeps' points:

| Band | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| 0 | -34.53 dBc | -32.35 dBc | -36.77 dBc | -50.59 dBc | at most -30 dBc (stretch) |
| 1 | -41.59 dBc | -36.49 dBc | -43.68 dBc | -44.9 dBc | at most -30 dBc (stretch) |

## S-parameters

![Band 0 S-parameters](datasheet_sp_b0.png)

S11 and S21 in the band 0 state from 0.1 to 6 GHz, from the sign-off run's `sp_b0` at tt (solid) and at ss_hot (dashed), where S21 at the band's centre is lowest (extracted omn_bank, pwr; schematic bias, drv, sw, swdrv). The dotted lines mark the band.

![Band 1 S-parameters](datasheet_sp_b1.png)

S11 and S21 in the band 1 state from 0.1 to 6 GHz, from the sign-off run's `sp_b1` at tt (solid) and at ss_hot (dashed), where S21 at the band's centre is lowest (extracted omn_bank, pwr; schematic bias, drv, sw, swdrv). The dotted lines mark the band.

## DC power by supply

With no drive, at tt over 12 mismatch samples of the `quiescent` bench, VDD takes 13.0 to 14.8 mW and VDDPA 28.6 to 32.2 mW, 41.7 to 47.0 mW in all. At 14 dBm output the `ls_b0` and `ls_b1` benches read:

| Corner | Band | VDD (mW) | VDDPA (mW) | Total (mW) | PAE (%) |
|---|---|---|---|---|---|
| tt | 0 | 14.0 | 96.2 | 110.1 | 22.6 |
| tt | 1 | 13.6 | 104.6 | 118.2 | 21.1 |
| ss_hot | 0 | 12.8 | 92.0 | 104.7 | 23.9 |
| ss_hot | 1 | 12.2 | 101.1 | 113.3 | 22.1 |
| ss_cold | 0 | 12.7 | 91.3 | 104.0 | 24.0 |
| ss_cold | 1 | 12.4 | 99.6 | 112.0 | 22.3 |
| ff_cold | 0 | 15.3 | 103.8 | 119.0 | 21.0 |
| ff_cold | 1 | 15.1 | 108.4 | 123.5 | 20.3 |

VDD feeds the driver through VDRV, the bias block and the switch drivers. VDDPA feeds the power stage and the VCASC leg of the bias block.

## Device stress

The `ls` benches drive the amplifier 3 dB beyond its 1 dB compression point and take the peak voltages of every device. The 1.8 V devices must stay at or below 2.0 V. For nfet_g5v0d10v5 the kit's documentation (SkyWater SKY130 PDK documentation, Device Details, "5.0V/10.5V NMOS FET", operating voltages where the SPICE models are valid) gives Vds from 0 to 11.0 V and Vgs from 0 to 5.5 V. It gives no drain-to-gate limit, so Vdg is compared here with the 5.5 V given for Vgs.

| Corner | Band | 1.8 V devices (V) | 5 V Vds (V) | 5 V Vgs (V) | 5 V Vdg (V) |
|---|---|---|---|---|---|
| tt | 0 | 1.800 | 4.83 | 3.55 | 4.00 |
| tt | 1 | 1.810 | 3.48 | 3.38 | 3.36 |
| ss_hot | 0 | 1.690 | 4.21 | 3.19 | 3.39 |
| ss_hot | 1 | 1.630 | 3.06 | 3.07 | 3.05 |
| ss_cold | 0 | 1.695 | 4.57 | 3.21 | 3.63 |
| ss_cold | 1 | 1.650 | 3.16 | 3.08 | 3.06 |
| ff_cold | 0 | 1.980 | 5.15 | 3.91 | 4.31 |
| ff_cold | 1 | 1.986 | 4.44 | 3.70 | 3.68 |

Every 5 V peak lies inside the kit's range.

## Second harmonic

The `ls` benches read the second harmonic at 14 dBm output against the stretch row's -30 dBc:

| Band | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | -20.8 dBc | -17.8 dBc | -18.5 dBc | -19.2 dBc |
| 1 | -34.2 dBc | -29.5 dBc | -29.6 dBc | -29.7 dBc |

In band 0 the output bank's switched branch is the only path that shorts 2f0 at the port, and it reaches only 6.4 ohm there. Most of that is the loss of its 3.95 nH coil (4.5 ohm at 1830 MHz for a Q of 10). The branch's capacitance is fixed by band 0's match, so its coil is fixed by the resonance, and the figure stands.

## Layout

The power stage `pwr` and the output bank `omn_bank` are drawn as the layout core. The coils and the other blocks are not drawn.

![The drawn core](core.png)

| Cell | Area (um2) |
|---|---|
| `pwr` | 20936 |
| `omn_bank` | 23954 |
| core | 44890 |

The areas are `CELL.area_um2` of `signoff run signoff/stebra_core.toml` on commit c3ad1b7 (2026-12-23, PASS).

## Pending items

No release is cut while one of these stands in `signoff/pending`.

| Item | Reason |
|---|---|
| `op_plain` | missed: 17 of make op-points' 40 runs still need ngspice's gmin stepping (tt band 0, ff_cold in both bands, two ss_cold band-1 loads). The cause lies in bias alone: with every other block cut away and no stepping, its operating point needs 151 Newton iterations at tt and does not converge in 3000 at ff_cold (24 at ss_hot, 72 at ss_cold). It has one solution, because guesses at the reference's off and on states reach the same point. The iterates leave the cascode midpoints (ref_m, ref_s, vgp_top, mirror_p_top) held only by junction leakage, so they jump to thousands of volts, and at ff_cold they lock into a two-point cycle in the VCASC leg (MN1 under MC1 into MQ0), which a copy of that leg alone repeats from the same iterate. A longer MC1, MQ0 or start-up pull-down, or 1 Mohm from ref_m and ref_s, moved the failing corners without lowering their number (review F8) |
