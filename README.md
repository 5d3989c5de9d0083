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
BAND, CLK, RST_N --[stebra_ctrl]--[swdrv] x2 --------------------------+
PD --------------------> stebra_ctrl (MUTE to bias, no clock), swdrv
VSS: driver, bias, control, imn        VSSPA: pwr, omn, omn_bank, VDDPA decoupling
```

## Results

Every part of the specification is built: the transistor blocks, the drawn core, the Verilog-A
model and its cards, the clocked sequencer with its bench, reset test and flow, the four planted
faults and the datasheet (`doc/datasheet.md`, with every row at each corner and its source).
Every binding row is met at all four corners, with the power stage `pwr` and the output bank
`omn_bank` simulated from their drawn and extracted layout and every other block from its
schematic. signoff labels such a mixed run "on the schematic"; the notes of its run name the
cells taken from the layout. One review case stays open in `signoff/pending`, with its best
figure and its recorded attempts: the operating points that need ngspice's gmin stepping. The
drawn devices agree with the schematic view within 50 mV once that view carries the extraction's
capacitance as estimated wire loads (`SCHEMATIC=1`, attempt 5 in `doc/failures.md`). Both
configurations run in CI, which took 852 s and 63.8 CPU minutes in a clean-clone run of
`.ci/run` on 8 cores on commit 07956a8, and 2190 s and 65.8 CPU minutes on two cores (both
configurations SIGNOFF PASS in each); the time budget below gives each bench's share.

<!-- results: written by flow/readme_results.tcl from build/signoff/stebra/spec/table.md -->

Run: `signoff run signoff/stebra.toml` on commit 07956a8, 2026-12-23. The last column says whether each figure comes from the schematic, an extracted layout or the model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 915 MHz, band 0 | at least 18 | 21.591 | dB | ss_hot | 21.591 | 25.237 | met on the schematic |
| S21 at 1750 MHz, band 1 | at least 18 | 23.593 | dB | ss_hot | 23.593 | 26.08 | met on the schematic |
| Gain compression at 14 dBm output, 915 MHz, band 0 | at most 1 | 0.098073 | dB | ff_cold | -0.58224 | 0.098073 | met on the schematic |
| Gain compression at 14 dBm output, 1750 MHz, band 1 | at most 1 | 0.28502 | dB | ff_cold | -0.38259 | 0.28502 | met on the schematic |
| PAE at 14 dBm output, 915 MHz, band 0 | at least 18 | 21.04 | % | ff_cold | 21.04 | 24.001 | met on the schematic |
| PAE at 14 dBm output, 1750 MHz, band 1 | at least 18 | 20.286 | % | ff_cold | 20.286 | 22.314 | met on the schematic |
| S11, worst across 902 to 928 MHz, band 0 | at most -8 | -10.084 | dB | ss_hot | -12.707 | -10.084 | met on the schematic |
| S11, worst across 1710 to 1785 MHz, band 1 | at most -8 | -11.297 | dB | ff_cold | -13.385 | -11.297 | met on the schematic |
| Rollett K, least from 100 MHz to 6 GHz, band 0 state | at least 1 | 29.98 |  | ss_cold | 29.98 | 39.514 | met on the schematic |
| Rollett K, least from 100 MHz to 6 GHz, band 1 state | at least 1 | 12.613 |  | ss_cold | 12.613 | 24.65 | met on the schematic |
| Peak \|Vgs\| and \|Vds\| of every 1.8 V device, drive 3 dB beyond the 1 dB compression point, 915 MHz | at most 2 | 1.9805 | V | ff_cold | 1.6903 | 1.9805 | met on the schematic |
| Peak \|Vgs\| and \|Vds\| of every 1.8 V device, drive 3 dB beyond the 1 dB compression point, 1750 MHz | at most 2 | 1.9862 | V | ff_cold | 1.6298 | 1.9862 | met on the schematic |
| Quiescent dissipation, all supplies, no drive, at typical with mismatch | at most 230 | 47.026 | mW | tt sample 8 | 41.736 | 47.026 | met on the schematic |
| Two-tone IM3 at 5 dBm output per tone, model, band 0 | at most -30 | -32.279 | dBc | ss_hot | -50.389 | -32.279 | met on the schematic (stretch) |
| Two-tone IM3 at 5 dBm output per tone, model, band 1 | at most -30 | -36.43 | dBc | ss_hot | -44.891 | -36.43 | met on the schematic (stretch) |
| Second harmonic at 14 dBm output, 915 MHz, transistors | at most -30 | -17.806 | dBc | ss_hot | -20.788 | -17.806 | missed on the schematic (stretch) |
| Second harmonic at 14 dBm output, 1750 MHz, transistors | at most -30 | -29.484 | dBc | ss_hot | -34.208 | -29.484 | missed on the schematic (stretch) |
| Whole circuit: output power at -3 dBm available drive, worst of both bands, band set through the BAND pin | at least 14 | 16.445 | dBm | ss_hot | 16.445 | 19.212 | met on the schematic |
| Whole circuit from PD release, band 0 then band 1 through the BAND pin: worst output power at -3 dBm drive | at least 14 | 18.109 | dBm | tt | 18.109 | 18.109 | met on the schematic |
| S21 at 915 MHz with mismatch, band 0 | at least 18 | 22.309 | dB | tt sample 4 | 22.309 | 23.425 | met on the schematic |
| S21 at 1750 MHz with mismatch, band 1 | at least 18 | 23.796 | dB | tt sample 4 | 23.796 | 24.762 | met on the schematic |
| Stability factor mu, least from 100 MHz to 6 GHz, band 0 state | at least 1 | 1.0499 |  | ff_cold | 1.0499 | 1.0625 | met on the schematic |
| Stability factor mu, least from 100 MHz to 6 GHz, band 1 state | at least 1 | 1.0584 |  | ff_cold | 1.0584 | 1.071 | met on the schematic |
| Time for the quiescent current to reach 90% of its final value, worst of PD release and supply ramp | at most 5 | 4.5634 | us | ss_cold | 3.7776 | 4.5634 | met on the schematic |
| Model against transistors: \|output power difference\| at the drive that gives 14 dBm on transistors, band 0 | at most 1 | 0.23093 | dB | ss_hot | 0.068042 | 0.23093 | met on the schematic |
| Model against transistors: \|output power difference\| at the drive that gives 14 dBm on transistors, band 1 | at most 1 | 0.20888 | dB | ss_hot | 0.0012369 | 0.20888 | met on the schematic |
| Control logic: failures of the self-checking bench around its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Control logic: outputs that are unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Control logic: worst setup slack, slow and fast corners, 5% derate | at least 0 | 16.697 | ns | tt | 16.697 | 16.697 | met |
| Control logic: worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.0939 | ns | tt | 0.0939 | 0.0939 | met |
| Control logic: routing and antenna violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst distance of a ramp's or PD pulse's final supply current from the forced operating point's | at most 10 | 0.0014275 | % | ss_hot | 0.00020098 | 0.0014275 | met on the schematic |
| Supply current of both supplies with PD held high and both supplies up, with CLK stopped; a running CLK adds the logic's clocked current | at most 10 | 7.2936 | uA | ff_cold | 4.6465 | 7.2936 | met on the schematic |
| VCASC with PD held high | at most 0.1 | 3.6797e-07 | V | ff_cold | 2.3567e-07 | 3.6797e-07 | met on the schematic |
| Highest VCASC with VDDPA up and VDD absent, held and during the ramps that bring VDDPA first | at most 0.1 | 0.056091 | V | ff_cold | 0.040471 | 0.056091 | met on the schematic |
| VDRV sourcing 12 mA | at least 0.7, at most 0.9 | 0.75233 | V | ss_hot | 0.75233 | 0.79998 | met on the schematic |
| Largest deviation of VDRV for a 2 to 12 mA load step with 1 ns edges | at most 100 | 94.712 | mV | ss_hot | 66.71 | 94.712 | met on the schematic |
| Settling of VDRV to within 10 mV after the load step | at most 100 | 1.3666 | ns | ss_hot | 1.0581 | 1.3666 | met on the schematic |
| Change of the switch stack's slowest S/D node over the last 10 clocks before the mute's release, band 0 to 1 | at most 30 | 19.256 | mV | tt | 19.256 | 19.256 | met on the schematic |
| Highest level of the sequencer's mute while the quiescent dissipation is measured | at most 0.2 | 0.00047658 | V | ff_cold | 0.00044273 | 0.00047658 | met on the schematic |
| Peak \|Vgs\| and \|Vds\| of the 1.8 V devices across the VDD rail, 3 dB beyond compression, 915 MHz | at most 1.99 | 1.9805 | V | ff_cold | 1.6197 | 1.9805 | met on the schematic |
| Peak \|Vgs\| and \|Vds\| of the 1.8 V devices across the VDD rail, 3 dB beyond compression, 1750 MHz | at most 1.99 | 1.9862 | V | ff_cold | 1.6298 | 1.9862 | met on the schematic |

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

At the slow and fast corners (`signoff sim signoff/stebra.toml sw_branch --corner ss_cold` and
`--corner ff_cold`, schematic, with the kit's ngspice init and the corners' resistors and
capacitors) the pair reads 2.07 ohm and 0.21 pF with peaks of 1.54 V (on) and 1.76 V (off) at
ss_cold, and 1.24 ohm and 0.17 pF with peaks of 1.83 V and 1.83 V at ff_cold.

## The layout core

`make core` draws `pwr` and `omn_bank` with one Magic script (`layout/core.tcl`), extracts them
through signoff, folds each transistor's fingers back into one instance with its whole width and
`nf` (`flow/fold.tcl`), and draws `doc/core.png`. The fold leaves out the bank's capacitor from
each p-well to its own deep n-well, because `omn_branch` carries that junction as the kit's card,
which follows the bias and the corners. `make junction-ac` on commit c032a1f reads the junction of one
switch at 915 MHz with its wells at 0 V and VDD (folded extraction inside `omn_branch`, against
the card alone):

| Corner | In `omn_branch` (fF) | Card alone (fF) | Before the fold left it out (fF) |
|---|---|---|---|
| tt | 212.2 | 209.4 | 307.6 |
| ss_hot | 267.1 | 264.2 | 362.6 |
| ss_cold | 254.9 | 252.0 | 350.4 |
| ff_cold | 159.2 | 156.6 | 254.6 |

The remaining 2.6-2.9 fF is wiring between the two wells through the switch's other nets. `signoff run signoff/stebra_core.toml` checks
DRC, LVS and the two drawn blocks' own rows on that extraction, and both blocks run from it in
`signoff/stebra.toml`.

The bank's own rows come from `swbank`, which drives the output network with the current that
the power stage sinks 3 dB beyond compression. That current is typed into `benches/swbank.tcl`
from `ls`'s idrain figures on commit 02445dd (`pwr` and `omn_bank` extracted, every other block
schematic). `make swbank-drive` reruns `ls_b0` and `ls_b1` at the four sign-off corners and fails
when a typed amplitude lies more than 5% from the current figure or the 2f0 phase more than
18 degrees (5% of a turn) from it. On commit be4afca the worst deviations were 4.0% (2f0 at
ss_cold, band 0) and 2.6 degrees (ff_cold, band 1), so the table stands.

![The drawn core](doc/core.png)

| Cell | Area (um2) | Content |
|---|---|---|
| `pwr` | 20,936 | 160 fingers of 5 um under 480 fingers of 5 um, gate fed from both sides, 20 pF VCASC short in 11 MIM units |
| `omn_bank` | 23,954 | two mirrored 1100 um switches, each in its own deep n-well with its five resistors; branch and blocking MIM units |
| core | 44,890 | |

The areas are `CELL.area_um2` of `signoff run signoff/stebra_core.toml` on the commit named in
the results, where the analog configuration passed whole. The drain and source
metal of `pwr` carries the average current at 14 dBm (about 30 mA at ff_cold, from `ls` on the
extraction while the core was drawn) within current
densities estimated from other aluminium processes (0.65 mA/um on metal 1 and 2, 1.5 on metal 3
and 4, 2.3 on metal 5), because the kit gives none. At 3 dB beyond compression the average
reaches 51-54 mA in the same runs, above those estimates, so that drive is for short test only.

## Control logic

`stebra_ctrl` (`rtl/stebra_ctrl.sv`) holds the switch code of both matching networks and the bias
mute. It runs from CLK at up to 32 MHz, and `make ctrl` synthesises it to 56 sky130_fd_sc_hd cells
with 13 flops, every one a `dfrtp` that resets to 0. The all-zero state is the muted one.
It runs from 0.94 of the logic's filtered rail (a 20 kohm over 320 kohm divider with 10 pF), because
the kit's flip-flops lift one internal node about 75 mV above their supply at each clock edge,
which on 1.98 V took a gate past the 2.0 V limit. The divider also carries the logic's own clocked
current, so at ss the rail falls below the 1.40 V of the slow library with which the flow times the
logic, and the slow-corner slack is no bound there.

| Port | Direction | Function |
|---|---|---|
| CLK | in | sequencer clock, at most 32 MHz |
| RST_N | in | 0: asynchronous reset into the muted state |
| BAND | in | 0: 902-928 MHz, 1: 1710-1785 MHz; passes two flops |
| PD | in | 1: mute at once without the clock, and hold every flop in reset |
| MUTE | out | 1: bias off (the bias block's power-down input); MUTE = PD or not `released_q` |
| IMN_ON, OMN_ON | out | 1: branch switch of the input or output network on |

| Register | Bits | Content |
|---|---|---|
| `band_meta`, `band_sync` | 1 each | BAND synchroniser |
| `run_meta`, `run_sync` | 1 each | release of PD and RST_N; `run_sync` = 0 holds the sequencer below in reset |
| `code_q` | 1 | band whose code drives the switches: 0 gives IMN_ON = OMN_ON = 1, 1 gives both 0 |
| `count_q` | 7 | clocks since `code_q` was loaded |
| `released_q` | 1 | 1: mute released |

In normal operation, when the synchronised band differs from `code_q`, the sequencer clears
`released_q` at one clock, waits 6 clocks for the amplifier's output to fall, loads `code_q`, and
sets `released_q` again once the new code's settling wait has passed. After MUTE rises the output
falls below 1% of its level before the code changes 6 clocks (188 ns) later. The 60 ns that
`function_switch` reads at tt comes from the XSPICE view, whose rail carries none of the logic's
current. On transistors the fall is slower and takes most of the 6 clocks at the slow corners.
The settling wait belongs to the code, because the switches' S/D nodes settle through their
20 kohm feeds and blocking MIMs much faster when the switches turn on than when they turn off and
the nodes rise to about VDD/2:

| Code | Switches | S/D within 100 mV at ss_hot | Wait (clocks of 32 MHz) |
|---|---|---|---|
| band 0 | on | 0.39 us | 24 (0.75 us) |
| band 1 | off | 1.80 us | 75 (2.34 us) |

The settling times come from `make settling` (schematic switches and drivers in the whole
amplifier, with the bias muted, recorded in `doc/sweeps.md`), and each wait adds at least 25%.
The S/D nodes need 100 mV, not less, when the bias returns, because they settle further during
the bias's own start of 1.2-2 us. A BAND change between two edges mutes the bias at the third
edge, changes the switch code at the ninth and releases the mute 24 or 75 clocks later. A second
change during the wait loads the new code at once, since the bias is already off, and starts the
wait again. A third band needs one more code, with its wait, in the table at the end of the file
and, for a new branch, one more output.

PD and RST_N clear every flop without the clock. Their release passes `run_meta` and `run_sync`,
so the sequencer leaves reset on the second edge and acts from the third edge on the BAND value
that it finds then. The mute is released at the 26th edge after PD falls in band 0 and at the
83rd in band 1, also when BAND changed while PD was high and CLK was stopped.

`make ctrl` also writes the views of the logic that the analog decks include. The whole-circuit
benches run it as XSPICE models (`flow/ctrl_xspice.tcl`): each kit cell becomes a lookup table or
flip-flop with the Liberty file's function and explicit delays (60 ps a gate, 300 ps a flop, 20 ps
a bridge, 100 ps edges), except the three cells that drive MUTE, IMN_ON and OMN_ON, which stay
transistors on the logic supply. As transistors the logic made each run about ten times slower.
The large-signal benches' run 3 dB beyond compression takes the transistor netlist, so that the
logic's devices are among those whose peaks are judged.

| File | Content |
|---|---|
| `build/ctrl/stebra_ctrl.spice` | the subcircuit as kit cells, ports CLK RST_N BAND PD MUTE IMN_ON OMN_ON VDD VSS |
| `build/ctrl/stebra_ctrl_digital.spice` | the XSPICE view, every flop starting cleared (`function_switch`, start-up ramps) |
| `build/ctrl/stebra_ctrl_digital_b0.spice`, `_b1.spice` | the XSPICE view, flops starting in the released state of band 0 or 1 |
| `build/ctrl/stebra_ctrl_digital_band.spice` | the same, in the band of the deck's parameter `band` (`function`) |
| `build/ctrl/released_b0.ic`, `released_b1.ic` | initial conditions that hold each flop of the transistor view released |
| `build/ctrl/flops.txt` | SPICE instance, kit cell and register bit, e.g. `Xctrl43 sky130_fd_sc_hd__dfrtp_1 released_q` |
| `build/ctrl/released_b0.txt`, `released_b1.txt` | register bit and its value when released in band 0 or 1, e.g. `count_q[4] 0` |

The released states come from an Icarus run of the RTL (`flow/ctrl_states.tcl`). Every deck that
sets or measures the quiescent point starts from them, runs CLK at 32 MHz and fails when MUTE is
high where it measures. `startup` clocks only where the sequencer acts, from PD's fall or the
reset's release until a few cycles after the mute's release (32 cycles in band 0, 90 in band 1),
because each clocked cycle costs about 250 solver steps; each of its runs fails unless MUTE is low
over its last microsecond. The logic has three benches of its own, run once each by sign-off:

| Bench | What it runs | Wall time |
|---|---|---|
| `ctrl_tb` | Verilator: the RTL against a reference model of the sequence, through PD with CLK stopped, PD and BAND moving at a clock edge, reset in every state and 20000 random steps; prints `failures` | 23 s, most of it the build |
| `ctrl_reset` | Icarus: reset from the unknown power-up state, on the gate-level netlist with the kit's cell models and on the RTL; prints `unknown_outputs` | 1 s |
| `ctrl_flow` | the stock OpenROAD flow on sky130hd at 32 MHz, repaired at the slow (ss, 100 C, 1.40 V) and fast (ff, -40 C, 1.95 V) corners, then OpenSTA with a 5% derate at each corner; prints `setup_slack_ns`, `hold_slack_ns` and the route and antenna `violations` | 60 s on two threads |

In the clean-clone CI run of commit b7ddbaa, `ctrl_tb` gave 0 failures and `ctrl_reset` 0 unknown
outputs, and the routed layout had 16.70 ns of setup slack, 0.094 ns of hold slack and no
violations. The worst hold path is the removal check from `run_sync` into the sequencer's flops,
which the flow meets with a delay cell. The netlist that `make ctrl` writes for the analog decks
has no such cell, and there a late removal only lets `count_q` start one clock early.
`make ctrl-flow` runs the flow by itself into `build/ctrl_flow`.

## Device stress

`ls_b0` and `ls_b1` drive the amplifier 3 dB beyond its 1 dB compression point and take the
peak voltages of every device from the netlist that runs. The table comes from the sign-off run
named in the results, with `pwr` and `omn_bank` extracted and every other block schematic. The 1.8 V devices fall in two groups:
the RF path (`imn`, `drv`, `pwr`, `omn_bank`) and the devices across the VDD rail (bias, switch
drivers, control), whose peaks ride on VDD's ripple and VSS's bounce. The 5 V devices are every
nfet_g5v0d10v5: the power stage's cascode and the VCASC leg of `bias`.

<!-- stress: written by flow/readme_results.tcl from the ls_b0 and ls_b1 logs of the same run -->

| Corner | Band | RF path 1.8 V (V) | VDD rail 1.8 V (V) | VDD ripple (mV p-p) | VSS bounce (mV p-p) | 5 V Vds (V) | 5 V Vgs (V) | 5 V Vdg (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.704 | 1.800 | 20.0 | 15.8 | 4.83 | 3.55 | 4.00 |
| tt | 1 | 1.454 | 1.810 | 41.9 | 40.7 | 3.48 | 3.38 | 3.36 |
| ss_hot | 0 | 1.690 | 1.620 | 11.6 | 14.4 | 4.21 | 3.19 | 3.39 |
| ss_hot | 1 | 1.516 | 1.630 | 39.6 | 37.7 | 3.06 | 3.07 | 3.05 |
| ss_cold | 0 | 1.695 | 1.639 | 17.5 | 13.6 | 4.57 | 3.21 | 3.63 |
| ss_cold | 1 | 1.522 | 1.650 | 39.5 | 38.4 | 3.16 | 3.08 | 3.06 |
| ff_cold | 0 | 1.785 | 1.980 | 23.6 | 12.7 | 5.15 | 3.91 | 4.31 |
| ff_cold | 1 | 1.558 | 1.986 | 27.2 | 27.5 | 4.44 | 3.70 | 3.68 |

<!-- stress end -->

The specification's limit for the 1.8 V devices is 2.0 V. For nfet_g5v0d10v5 the kit's
documentation (SkyWater SKY130 PDK documentation, Device Details, "5.0V/10.5V NMOS FET",
operating voltages where the SPICE models are valid) gives Vds from 0 to 11.0 V and Vgs from
0 to 5.5 V. It gives no drain-to-gate limit, and every Vdg above also stays under the 5.5 V
that it gives for Vgs. Every 5 V peak above lies inside those ranges.

## DC by supply

Supply power at 14 dBm output from `ls_b0` and `ls_b1` in the same run (`pwr` and `omn_bank`
extracted, every other block schematic). VDD carries the driver
(through VDRV), the bias block and the switch drivers; VDDPA the power stage and the VCASC leg.

<!-- dc: written by flow/readme_results.tcl from the ls_b0 and ls_b1 logs of the same run -->

| Corner | Band | VDD (mW) | VDDPA (mW) | PAE (%) |
|---|---|---|---|---|
| tt | 0 | 14.0 | 96.2 | 22.6 |
| tt | 1 | 13.6 | 104.6 | 21.1 |
| ss_hot | 0 | 12.8 | 92.0 | 23.9 |
| ss_hot | 1 | 12.2 | 101.1 | 22.1 |
| ss_cold | 0 | 12.7 | 91.3 | 24.0 |
| ss_cold | 1 | 12.4 | 99.6 | 22.3 |
| ff_cold | 0 | 15.3 | 103.8 | 21.0 |
| ff_cold | 1 | 15.1 | 108.4 | 20.3 |

<!-- dc end -->

## Model

The Verilog-A model in `model/stebra_pa.va` gives each band its small-signal gain, an AM-AM curve
with the transistors' gain expansion, and a supply branch for PAE. `model/README.md` gives its
equations and fit. The `model` bench fits it at each corner on one drive ramp and one
S-parameter run of the whole amplifier, then compares it with a separate CW run of the
transistors at the drive that gives 14 dBm. The cards in `model/cards/` come from the same bench
at the four sign-off corners (`make model`), and sign-off rebuilds them and compares them with
the committed ones.

The bench ramps each band once, finds the drive for 14 dBm from the ramp and checks it with
one CW run (two if the first misses by more than 0.02 dB), and fits on the ramp up to 4 dB beyond
that drive. The figures below are from `make model MODEL_JOBS=2` on commit 7170bd6, with `pwr`
and `omn_bank` from the drawn core's folded extraction and the other blocks from their
schematics. The error is the model's output power against the transistors' at the 14 dBm drive,
IM3 is the model's at 5 dBm output per tone, and the ramp column gives the size of the ramp's
difference from the CW run at that drive (band 0, band 1). The CPU time is that of `make model-cards
MODEL_CORNERS=CORNER MODEL_JOBS=1` on the same code, both bands.

| Corner | Error, band 0 (dB) | Error, band 1 (dB) | IM3, band 0 (dBc) | IM3, band 1 (dBc) | Ramp against CW (dB) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.119 | 0.027 | -34.49 | -41.52 | 0.001, 0.000 | 65 |
| ss_hot | 0.231 | 0.209 | -32.28 | -36.43 | 0.002, 0.009 | 65 |
| ss_cold | 0.086 | 0.065 | -36.71 | -43.59 | 0.001, 0.001 | 66 |
| ff_cold | 0.068 | 0.001 | -50.39 | -44.89 | 0.001, 0.006 | 67 |

Up to commit c563ffd the bench searched the 14 dBm drive with four CW runs a band before a ramp
four times as long, and took 225 s at tt through `signoff sim`. Its errors (`make model` on
commit 62ad73c) differ from those above by at most 0.011 dB and its IM3 by at most 0.41 dB
(ff_cold, band 0). `signoff sim signoff/stebra.toml model --corner tt` on commit ac30d4c took
71 s on one thread. `make model-cards` runs the corners side by side, at most `MODEL_JOBS` (4) at once, and
`MODEL_CORNERS` names the corners to rebuild (all four unless given). The `bias_replica` fault
rebuilds the tt card alone.

## Time budget

CI must finish within 120 minutes on a machine that may have only two cores, so its budget is
CPU time: at most 90 minutes for the whole of `.ci/run`, 25 minutes of wall time on 8 cores, and
8 minutes for any one ngspice run. `.ci/run` prints its wall time and its CPU time (user and
system, its children included) at the end.

| Clean-clone `.ci/run`, empty HOME | Commit | Wall time | CPU time | Result |
|---|---|---|---|---|
| 8 cores | 07956a8 | 852 s (14.2 min) | 3826 s (63.8 min) | both configurations SIGNOFF PASS, 517 unit tests passed |
| `taskset -c 0,1` (2 cores) | 868f16b | 2190 s (36.5 min) | 3948 s (65.8 min) | both configurations SIGNOFF PASS, 517 unit tests passed |

The table below gives each bench of the 8-core run: its runs (corners and mismatch samples), its
longest run and the sum of its runs, from the times of each run folder's logs. Every run is one
ngspice thread, and signoff never starts more runs than there are cores, so a run's time is its
CPU time; `ctrl_flow` is the exception, because the flow runs on two threads. The benches add up
to 51 CPU minutes; the rest of CI's time goes to the build, the layout core, the unit tests, the
model cards (4.6 CPU minutes in a run of `make model-cards` alone), the analog configuration's DRC, LVS and extraction and the faults.
`function_switch` sets the wall time of the sign-off run, and no run takes more than 6 minutes.

<!-- time: written by flow/readme_results.tcl from the run folders' log times -->

| Run | Bench | Runs (corners and samples) | Longest run (s) | CPU, sum of runs (s) |
|---|---|---|---|---|
| stebra | `ctrl_flow` | 1 | 64 | 64 |
| stebra | `ctrl_reset` | 1 | 1 | 1 |
| stebra | `ctrl_tb` | 1 | 24 | 24 |
| stebra | `function` | 4 | 12 | 46 |
| stebra | `function_switch` | 1 | 352 | 352 |
| stebra | `ls_b0` | 4 | 138 | 529 |
| stebra | `ls_b1` | 4 | 120 | 450 |
| stebra | `model` | 4 | 72 | 278 |
| stebra | `quiescent` | 16 | 6 | 75 |
| stebra | `sp_b0` | 16 | 3 | 19 |
| stebra | `sp_b1` | 16 | 2 | 18 |
| stebra | `startup` | 4 | 109 | 401 |
| stebra | `vdrv_step` | 4 | 64 | 248 |
| stebra_core | `pwr_stress` | 4 | 78 | 277 |
| stebra_core | `swbank` | 4 | 81 | 291 |

<!-- time end -->

## Use

| Command | What it does |
|---|---|
| `make tb BAND=0 CORNER=tt TEMP=27 VDD=1.8 VDDPA=3.3` | one run of the whole amplifier: S21, output power at -3 dBm drive and the DC current of each supply; `pwr` and `omn_bank` come from their folded extraction, and the first line says so |
| `make tb SCHEMATIC=1 ...` | the same with `pwr` and `omn_bank` as schematics carrying the extraction's capacitance as estimated wire loads (`flow/wire_loads.tcl`); every run outside sign-off takes `SCHEMATIC=1` the same way |
| `make datasheet` | writes `doc/datasheet.md` and its curves from both sign-off runs, `doc/core.png` and the model's sweeps |
| `make core` | draws, extracts and folds the layout core and writes `doc/core.png` |
| `make check` | builds everything from source, runs the unit tests and both sign-off configurations; `.ci/run` calls it |
| `make sweep-leads`, `make sweep-load`, `make crossings`, `make op-points`, `make seed-corners` | longer runs outside CI, each recorded in `doc/sweeps.md` |
| `make settling` | the switches' settling after a band change at ss_hot, ss_cold and tt, against the sequencer's waits, recorded in `doc/sweeps.md` |
| `make ctrl-flow` | the control logic through the stock OpenROAD flow, into `build/ctrl_flow` |
| `make model`, `make model-sweeps` | fits the Verilog-A model at the four sign-off corners on the drawn core's extraction and writes its cards to `model/cards/` (`make model-cards` builds them in `build/model/cards/`); runs compression sweeps and two-tone records on the model with the committed cards, into `build/model/sweeps/` and `doc/sweeps.md` |
| `make swbank-drive` | reruns `ls_b0` and `ls_b1` at the four sign-off corners, two cores at most, and fails when `swbank`'s typed drive lies more than 5% (18 degrees for the 2f0 phase) from their idrain figures |
| `make junction-ac` | one switch's p-well to deep n-well capacitance in `omn_branch` against its junction card, four corners |
| `make supply-correlation` | the two supplies' quiescent power over the mismatch seeds of the last `quiescent` run |

`make netlists` writes the xschem leaves to `build/xschem/`, and `make ctrl` synthesises the control
sequencer to standard cells. One bench at one corner runs with
`signoff sim signoff/stebra.toml BENCH --corner tt`.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| RFIN, RFOUT | in, out | RF | 50 ohm, DC-blocked inside, with a 10 kohm DC return to ground |
| BAND | in | VDD | 0: 902-928 MHz, 1: 1710-1785 MHz |
| PD | in | VDD | 1: bias and switch drivers off without any clock; its supply current (row `pd_current`) is with CLK stopped; a running CLK adds the logic's clocked current; BAND, PD and RST_N pass 20 kohm and 0.5 pF inside |
| CLK | in | VDD | sequencer clock, at most 32 MHz and, for start-up within 5 us, at least about 28 MHz; 2 kohm and 0.5 pF inside |
| RST_N | in | VDD | 0: sequencer reset into the muted state |
| VDD | supply | 1.62-1.98 V | driver, bias, switch drivers, control |
| VDDPA | supply | 3.0-3.6 V | power stage and the bias block's VCASC leg |
| VSS, VSSPA | ground | | small-signal ground; power-stage and output ground |

The benches feed each supply through 1 nH + 0.2 ohm and each ground through 0.1 nH + 0.05 ohm
(`benches/stebra_fixture.inc`), the package's share.

## Blocks

| Block | File | Content |
|---|---|---|
| `sw` | `xschem/sw.sch` | nfet_01v8, 1100 um, in a deep n-well; 20 kohm gate feed, body, deep n-well and S/D resistors; p-well and deep n-well are ports, and the p-well junction sits one level up |
| `swdrv` | `xschem/swdrv.sch` | gate level 0.89 VDD (on) and S/D level 0.45 VDD (off) from switched dividers; off in PD |
| `imn` | `spice/imn.spice` | L-section with one switched branch and a 90 ohm gate shunt |
| `drv` | `xschem/drv.sch` | common-source nfet_01v8, 120 um, and its gate feed |
| `ism` | `spice/ism.spice` | 10 nH coil to VDRV with 250 ohm damping, DC block, gate shunt and feed |
| `pwr` | `xschem/pwr.sch` | nfet_01v8 800 um under nfet_g5v0d10v5 2400 um; VCASC fed through 1 kohm into a 20 pF RF short |
| `bias` | `xschem/bias.sch` | replica bias of both stages from a reference sized for matching, with a separate output master; VCASC from 5 V devices on VDDPA; VDRV from a native follower; enable and PD logic on a filtered rail |
| `omn` | `spice/omn.spice` | 7 nH feed coil, 3.5 GHz drain trap, series coil, port trap, the band-0 branch's coil |
| `omn_bank` | `spice/omn_bank.spice`, drawn | band-0 branch: 1.92 pF in two MIM units and two stacked `sw` to VSSPA, 20 pF blocking in 11 units |
| `omn_branch` | `spice/omn_branch.spice` | `omn_bank` with its switches' p-well junctions at the drawn wells' area |
| `coil` | `spice/coil.spice` | lumped coil with Q 10 at both bands |
| `stebra` | `spice/stebra.spice` | the blocks, the pins' filters, the logic's filtered rail and the sequencer's divided supply, supply decoupling and estimated wire loads |
| `stebra_ctrl` | `rtl/stebra_ctrl.sv` | control sequencer, synthesised to sky130_fd_sc_hd by `flow/synth_ctrl.tcl` |

## Tools

The project needs ngspice 45, xschem, Yosys, Magic, Netgen, Tcl 8.6 with tcllib, the SKY130 kit
under `$PDK_ROOT`, KLayout's Python module for the core's picture, and the sign-off command
`signoff`, which judges every row of the specification. Only a last line `SIGNOFF PASS` from
`signoff run` on both `signoff/stebra.toml` and `signoff/stebra_core.toml` means signed off.
`SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which CI
prints. The design review is in `doc/design_review.rst`, the design failures met on the way are
in `doc/failures.md`, and the longer sweeps are in `doc/sweeps.md`.
