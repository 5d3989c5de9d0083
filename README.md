# Stebra

Stebra is a band-switchable class-AB power amplifier macro for a multiband IoT radio in SKY130.
It gives at least 14 dBm at 1 dB compression in the 902-928 MHz band (band 0) and the
1710-1785 MHz band (band 1), from one 50 ohm input to one 50 ohm output. A common-source driver
on the 1.8 V domain feeds a cascode power stage (nfet_01v8 under a 5 V nfet_g5v0d10v5) on
3.0-3.6 V. Both matching networks retune with switched MIM capacitors. Every switch is a
deep-n-well nfet_01v8 with a resistively floated body, a resistive gate feed and a balanced DC
path through two equal resistors to its bias node, with blocking MIMs at both ends, so that an
off switch can sit at about half of VDD while the port swings 3.2 V.

```
   VDD 1.62-1.98 V                                      VDDPA 3.0-3.6 V
      |                                                      |
RFIN -[imn]--[drv]--[ism]--[pwr]--[omn: feed coil, drain trap, series coil]--+-- RFOUT
      sw bank  CS    coil   cascode                            port trap     |
        |       |     |     |   |                                  [omn_bank] band-0 branch
        |       |   VDRV    |  VCASC                                   |       (2 stacked sw)
        |       +----------[bias]---+                                  |
BAND --[stebra_ctrl]--[swdrv] x2 --------------------------------------+
PD ---------------------> bias, swdrv (no clock)
VSS: driver, bias, control, imn        VSSPA: pwr, omn, omn_bank, VDDPA decoupling
```

## Results

Every binding row that the first cut can run is met on the schematic at all four corners. The
VDRV step row (a project row) misses at ss_hot, and the model, the clocked sequencer, the drawn
core and the planted faults are not built yet; `signoff/pending` lists each with its reason.

<!-- results: written by flow/readme_results.tcl from build/signoff/stebra/spec/table.md -->

Run: `signoff run signoff/stebra.toml` on commit 09e3673, 2026-12-22. The last column says whether each figure comes from the schematic, an extracted layout or the model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 915 MHz, band 0 | at least 18 | 21.687 | dB | ss_hot | 21.687 | 25.058 | met on the schematic |
| S21 at 1750 MHz, band 1 | at least 18 | 24.593 | dB | ss_hot | 24.593 | 27.155 | met on the schematic |
| Gain compression at 14 dBm output, 915 MHz, band 0 | at most 1 | 0.21524 | dB | ff_cold | -0.45594 | 0.21524 | met on the schematic |
| Gain compression at 14 dBm output, 1750 MHz, band 1 | at most 1 | 0.41036 | dB | ff_cold | -0.2073 | 0.41036 | met on the schematic |
| PAE at 14 dBm output, 915 MHz, band 0 | at least 18 | 21.177 | % | ff_cold | 21.177 | 24.4 | met on the schematic |
| PAE at 14 dBm output, 1750 MHz, band 1 | at least 18 | 21.065 | % | ff_cold | 21.065 | 23.18 | met on the schematic |
| S11, worst across 902 to 928 MHz, band 0 | at most -8 | -10.031 | dB | ss_hot | -12.624 | -10.031 | met on the schematic |
| S11, worst across 1710 to 1785 MHz, band 1 | at most -8 | -11.316 | dB | ff_cold | -13.32 | -11.316 | met on the schematic |
| Rollett K, least from 100 MHz to 6 GHz, band 0 state | at least 1 | 32.125 |  | ss_cold | 32.125 | 43.107 | met on the schematic |
| Rollett K, least from 100 MHz to 6 GHz, band 1 state | at least 1 | 14.914 |  | ss_cold | 14.914 | 27.44 | met on the schematic |
| Peak \|Vgs\| and \|Vds\| of every 1.8 V device, drive 3 dB beyond the 1 dB compression point, 915 MHz | at most 2 | 1.9902 | V | ff_cold | 1.6271 | 1.9902 | met on the schematic |
| Peak \|Vgs\| and \|Vds\| of every 1.8 V device, drive 3 dB beyond the 1 dB compression point, 1750 MHz | at most 2 | 1.9807 | V | ff_cold | 1.6205 | 1.9807 | met on the schematic |
| Quiescent dissipation, all supplies, no drive, at typical with mismatch | at most 230 | 60.542 | mW | tt sample 2 | 34.081 | 60.542 | met on the schematic |
| Two-tone IM3 at 5 dBm output per tone, model, band 0 | at most -30 |  | dBc |  |  |  | not measured (stretch) |
| Two-tone IM3 at 5 dBm output per tone, model, band 1 | at most -30 |  | dBc |  |  |  | not measured (stretch) |
| Second harmonic at 14 dBm output, 915 MHz, transistors | at most -30 | -18.004 | dBc | ff_cold | -20.601 | -18.004 | missed on the schematic (stretch) |
| Second harmonic at 14 dBm output, 1750 MHz, transistors | at most -30 | -28.554 | dBc | ff_cold | -34.167 | -28.554 | missed on the schematic (stretch) |
| Whole circuit: output power at -3 dBm available drive, worst of both bands, band set through the BAND pin | at least 14 | 16.485 | dBm | ss_hot | 16.485 | 18.942 | met on the schematic |
| Whole circuit from PD release, band 0 then band 1 through the BAND pin: worst output power at -3 dBm drive | at least 14 | 17.942 | dBm | tt | 17.942 | 17.942 | met on the schematic |
| S21 at 915 MHz with mismatch, band 0 | at least 18 | 20.38 | dB | tt sample 5 | 20.38 | 25.362 | met on the schematic |
| S21 at 1750 MHz with mismatch, band 1 | at least 18 | 22.973 | dB | tt sample 5 | 22.973 | 27.136 | met on the schematic |
| Stability factor mu, least from 100 MHz to 6 GHz, band 0 state | at least 1 | 1.0414 |  | ff_cold | 1.0414 | 1.0571 | met on the schematic |
| Stability factor mu, least from 100 MHz to 6 GHz, band 1 state | at least 1 | 1.0497 |  | ff_cold | 1.0497 | 1.0653 | met on the schematic |
| Time for the quiescent current to reach 90% of its final value, worst of PD release and supply ramp | at most 5 | 1.0741 | us | ss_cold | 0.61515 | 1.0741 | met on the schematic |
| Model against transistors: \|output power difference\| at the drive that gives 14 dBm on transistors, band 0 | at most 1 |  | dB |  |  |  | not measured |
| Model against transistors: \|output power difference\| at the drive that gives 14 dBm on transistors, band 1 | at most 1 |  | dB |  |  |  | not measured |
| Control logic: failures of the self-checking bench around its reference model | at most 0 |  |  |  |  |  | not measured |
| Control logic: outputs that are unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Control logic: worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Control logic: worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Control logic: routing and antenna violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| Worst distance of a ramp's or PD pulse's final supply current from the forced operating point's | at most 10 | 0.0014051 | % | tt | 0.000534 | 0.0014051 | met on the schematic |
| Supply current of both supplies with PD held high and both supplies up | at most 10 | 0.082567 | uA | ss_hot | 0.00010608 | 0.082567 | met on the schematic |
| VCASC with PD held high | at most 0.1 | 9.4933e-09 | V | ss_hot | 3.3533e-09 | 9.4933e-09 | met on the schematic |
| Highest VCASC with VDDPA up and VDD absent, held and during the ramps that bring VDDPA first | at most 0.1 | 0.046043 | V | ff_cold | 0.032737 | 0.046043 | met on the schematic |
| VDRV sourcing 12 mA | at least 0.7, at most 0.9 | 0.74889 | V | ss_hot | 0.74889 | 0.80252 | met on the schematic |
| Largest deviation of VDRV for a 2 to 12 mA load step with 1 ns edges | at most 100 | 113.46 | mV | ss_hot | 79.037 | 113.46 | missed on the schematic |
| Settling of VDRV to within 10 mV after the load step | at most 100 | 77.047 | ns | ss_hot | 38.605 | 77.047 | met on the schematic |

<!-- results end -->

## The switch

One stacked branch of two `sw` cells between 20 pF blocking MIMs, driven by `swdrv`
(`benches/sw_branch.sp`, schematic, tt, `signoff sim signoff/stebra.toml sw_branch --corner tt`):

| Figure | Value | Budget |
|---|---|---|
| Ron of the stacked pair, on, 915 MHz | 1.85 ohm | 2 ohm |
| Coff of the stacked pair, off, 1750 MHz | 0.19 pF | 0.3 pF |
| Peak device voltage, on, 3.2 V port swing at 915 MHz | 1.70 V (Vgs) | 1.85 V |
| Peak device voltage, off, 3.2 V port swing at 1750 MHz | 1.78 V (Vgd) | 1.85 V |

Hand runs of the same deck at other corners (schematic, ngspice with the kit's process corner,
nominal passives) read 1.13 ohm, 0.17 pF and peaks of 1.83 and 1.84 V at ff -20 C and 1.98 V,
and 2.06 ohm and 0.21 pF at ss -20 C and 1.62 V.

## Device stress

`ls_b0` and `ls_b1` drive the amplifier 3 dB beyond its 1 dB compression point and take the
peak voltages of every device from the netlist that runs. The 1.8 V devices fall in two groups:
the RF path (`imn`, `drv`, `pwr`, `omn_bank`) and the devices across the VDD rail (bias, switch
drivers, control), whose peaks ride on VDD's ripple and VSS's bounce. The 5 V devices are every
nfet_g5v0d10v5: the power stage's cascode and the VCASC leg of `bias`.

<!-- stress: written by flow/readme_results.tcl from the ls_b0 and ls_b1 logs of the same run -->

| Corner | Band | RF path 1.8 V (V) | VDD rail 1.8 V (V) | VDD ripple (mV p-p) | VSS bounce (mV p-p) | 5 V Vds (V) | 5 V Vgs (V) | 5 V Vdg (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.705 | 1.808 | 15.4 | 15.5 | 4.89 | 3.55 | 3.94 |
| tt | 1 | 1.473 | 1.801 | 37.0 | 35.7 | 3.69 | 3.39 | 3.37 |
| ss_hot | 0 | 1.644 | 1.624 | 9.5 | 14.0 | 4.24 | 3.19 | 3.30 |
| ss_hot | 1 | 1.482 | 1.620 | 33.8 | 31.8 | 3.14 | 3.07 | 3.05 |
| ss_cold | 0 | 1.627 | 1.627 | 13.6 | 12.9 | 4.60 | 3.21 | 3.52 |
| ss_cold | 1 | 1.494 | 1.621 | 34.2 | 32.7 | 3.41 | 3.09 | 3.07 |
| ff_cold | 0 | 1.789 | 1.990 | 17.5 | 12.4 | 5.17 | 3.90 | 4.23 |
| ff_cold | 1 | 1.551 | 1.981 | 21.0 | 21.0 | 4.66 | 3.70 | 3.68 |

<!-- stress end -->

The specification's limit for the 1.8 V devices is 2.0 V. For nfet_g5v0d10v5 the kit's
documentation (SkyWater SKY130 PDK documentation, Device Details, "5.0V/10.5V NMOS FET",
operating voltages where the SPICE models are valid) gives Vds from 0 to 11.0 V and Vgs from
0 to 5.5 V. It gives no drain-to-gate limit, and every Vdg above also stays under the 5.5 V
that it gives for Vgs. Every 5 V peak above lies inside those ranges.

## DC by supply

Supply power at 14 dBm output from `ls_b0` and `ls_b1` in the same run. VDD carries the driver
(through VDRV), the bias block and the switch drivers; VDDPA the power stage and the VCASC leg.

<!-- dc: written by flow/readme_results.tcl from the ls_b0 and ls_b1 logs of the same run -->

| Corner | Band | VDD (mW) | VDDPA (mW) | PAE (%) |
|---|---|---|---|---|
| tt | 0 | 13.5 | 95.4 | 22.9 |
| tt | 1 | 13.0 | 100.6 | 22.0 |
| ss_hot | 0 | 12.4 | 90.0 | 24.4 |
| ss_hot | 1 | 11.8 | 96.8 | 23.0 |
| ss_cold | 0 | 12.7 | 90.0 | 24.3 |
| ss_cold | 1 | 12.4 | 95.7 | 23.2 |
| ff_cold | 0 | 14.5 | 103.7 | 21.2 |
| ff_cold | 1 | 14.3 | 104.6 | 21.1 |

<!-- dc end -->

## Time budget

Each run is one ngspice thread. signoff runs the corners and samples side by side on 8 cores,
so CI's wall time is set by the longest bench (`function_switch`) rather than by the sum.

<!-- time: written by flow/readme_results.tcl from the run folders' log times -->

| Bench | Runs (corners and samples) | Longest run (s) | Sum of runs (s) |
|---|---|---|---|
| `function` | 4 | 9 | 34 |
| `function_switch` | 1 | 476 | 476 |
| `ls_b0` | 4 | 71 | 266 |
| `ls_b1` | 4 | 73 | 253 |
| `quiescent` | 12 | 1 | 8 |
| `sp_b0` | 16 | 2 | 18 |
| `sp_b1` | 16 | 2 | 18 |
| `startup` | 4 | 190 | 743 |
| `vdrv_step` | 4 | 67 | 247 |

<!-- time end -->

## Use

| Command | What it does |
|---|---|
| `make tb BAND=0 CORNER=tt TEMP=27 VDD=1.8 VDDPA=3.3` | one run of the whole amplifier: S21, output power at -3 dBm drive and the DC current of each supply |
| `make check` | builds everything from source, runs the unit tests and the whole sign-off; `.ci/run` calls it |

`make netlists` writes the xschem leaves to `build/xschem/`, and `make ctrl` synthesises the band
decode to standard cells. One bench at one corner runs with
`signoff sim signoff/stebra.toml BENCH --corner tt`.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| RFIN, RFOUT | in, out | RF | 50 ohm, DC-blocked inside |
| BAND | in | VDD | 0: 902-928 MHz, 1: 1710-1785 MHz |
| PD | in | VDD | 1: bias and switch drivers off without any clock |
| VDD | supply | 1.62-1.98 V | driver, bias, switch drivers, control |
| VDDPA | supply | 3.0-3.6 V | power stage and the bias block's VCASC leg |
| VSS, VSSPA | ground | | small-signal ground; power-stage and output ground |

The benches feed each supply through 1 nH + 0.2 ohm and each ground through 0.1 nH + 0.05 ohm
(`benches/stebra_fixture.inc`), the package's share.

## Blocks

| Block | File | Content |
|---|---|---|
| `sw` | `xschem/sw.sch` | nfet_01v8, 1100 um, in a deep n-well; 20 kohm gate feed, body, deep n-well and S/D resistors; well junctions with their areas |
| `swdrv` | `xschem/swdrv.sch` | gate level 0.89 VDD (on) and S/D level 0.45 VDD (off) from switched dividers; off in PD |
| `imn` | `spice/imn.spice` | L-section with one switched branch and a 90 ohm gate shunt |
| `drv` | `xschem/drv.sch` | common-source nfet_01v8, 120 um, and its gate feed |
| `ism` | `spice/ism.spice` | 10 nH coil to VDRV with 250 ohm damping, DC block, gate shunt and feed |
| `pwr` | `xschem/pwr.sch` | nfet_01v8 800 um under nfet_g5v0d10v5 2400 um; VCASC fed through 1 kohm into a 20 pF RF short |
| `bias` | `xschem/bias.sch` | replica bias of both stages, VCASC from 5 V devices on VDDPA, VDRV from a native follower |
| `omn` | `spice/omn.spice` | 7 nH feed coil, 3.5 GHz drain trap, series coil, port trap, the band-0 branch's coil |
| `omn_bank` | `spice/omn_bank.spice` | band-0 branch: 1.91 pF and two stacked `sw` to VSSPA |
| `coil` | `spice/coil.spice` | lumped coil with Q 10 at both bands |
| `stebra` | `spice/stebra.spice` | the blocks, supply decoupling and estimated wire loads |
| `stebra_ctrl` | `rtl/stebra_ctrl.sv` | band decode, synthesised to sky130_fd_sc_hd by `flow/synth_ctrl.tcl` |

## Tools

The project needs ngspice 45, xschem, Yosys, Tcl 8.6 with tcllib, the SKY130 kit under
`$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the specification.
Only a last line `SIGNOFF PASS` from `signoff run signoff/stebra.toml` means signed off.
`SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which CI
prints. The design review is in `doc/design_review.rst` and the design failures met on the way
are in `doc/failures.md`.
