# Sweeps

The scripts flow/sweep_leads.tcl, flow/sweep_load.tcl, flow/crossings.tcl, flow/seed_corners.tcl,
flow/op_points.tcl, flow/settling.tcl and flow/model_sweeps.tcl write this page (`make sweep-leads`,
`make sweep-load`, `make crossings`, `make seed-corners`, `make op-points`, `make settling` and
`make model-sweeps`). Each run replaces its own section, so change the scripts rather than the page.

Each section of transistor runs names the view that they took of the drawn cells `pwr` and
`omn_bank`. The scripts take the drawn core's folded extraction (`build/folded/`, `make
core-folded`), or with SCHEMATIC=1 the schematics with the extraction's capacitance as estimated
wire loads (`flow/wire_loads.tcl`). Every other block is its schematic.

<!-- sweep_leads -->
## Package lead inductance

The whole amplifier's S-parameters at tt, 27 C, VDD 1.8 V and VDDPA 3.3 V, with every lead
inductance of the bench fixture scaled. At scale 1 each supply lead is 1 nH + 0.2 ohm and each
ground lead 0.1 nH + 0.05 ohm. Scale 0 shorts the inductances and keeps the resistances.
S21 is taken at the band centre (915 or 1750 MHz), S11 is the worst in band, and K and mu are
the least from 0.1 to 6 GHz.

Run: `tclsh flow/sweep_leads.tcl` on commit 17680c9, run on 2026-12-22.
Views of the drawn cells: `pwr` and `omn_bank` schematic (`build/xschem/pwr.spice`, `spice/omn_bank.spice`), from before the scripts took their extraction.

| Lead scale | Band | S21 (dB) | S11 (dB) | K min | K at (GHz) | mu min | mu at (GHz) | Note |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 22.74 | -11.16 | 162.928 | 1.32 | 1.055 | 0.10 | under the 1.2 budget |
| 0 | 1 | 25.27 | -13.89 | 48.685 | 1.61 | 1.064 | 0.10 | under the 1.2 budget |
| 1 | 0 | 22.53 | -11.36 | 44.605 | 1.58 | 1.056 | 0.10 | under the 1.2 budget |
| 1 | 1 | 24.81 | -12.56 | 26.076 | 2.24 | 1.065 | 0.10 | under the 1.2 budget |
| 2 | 0 | 22.49 | -11.57 | 15.477 | 1.57 | 1.057 | 0.10 | under the 1.2 budget |
| 2 | 1 | 24.39 | -11.51 | 7.019 | 2.25 | 1.066 | 0.10 | under the 1.2 budget |
<!-- sweep_leads end -->

<!-- sweep_load -->
## Load line at 915 MHz

The power stage `pwr` alone, biased by the `bias` block, its gate fed with 5 kohm from VGP
and driven from 50 ohm through a DC block. The supplies are plain sources without package
leads. The drain is fed from VDDPA through the 7 nH feed
coil and loaded through a DC block by a plain resistor. An ideal element in the bench cancels
the drain's susceptance at 915 MHz (device, wiring and feed coil together), so the drain sees
the resistor and the losses of the coil and the device. P1dB is the power into the resistor
at 1 dB below the gain at -20 dBm, from steady CW runs 2 to 4 dB apart and then 0.5 dB apart
around the compression. Current, efficiency, feed-coil drop and drain peak are interpolated
to that drive. The target at ss is 16.0 dBm, 15.5 dBm at the port plus 0.5 dB of output
network loss.

Run: `tclsh flow/sweep_load.tcl` on commit 17680c9 with uncommitted changes, run on 2026-12-22.
Views of the drawn cells: `pwr` and `omn_bank` schematic (`build/xschem/pwr.spice`, `spice/omn_bank.spice`), from before the scripts took their extraction.

The largest load swept, 50 ohm, reaches 16.0 dBm at ss, 85 C, so the limit lies above the sweep.

### ss, 85 C, VDD 1.62 V, VDDPA 3.0 V

Without a load the drain reads 8.1+52.3j ohm (-18.66 mS of susceptance), which an ideal 3.25 pF capacitor cancels.

| Load (ohm) | Gain (dB) | P1dB (dBm) | Pin at P1dB (dBm) | IDDPA (mA) | Drain efficiency (%) | Feed-coil drop (V) | Drain peak (V) |
|---|---|---|---|---|---|---|---|
| 25 | 15.84 | 19.32 | 4.49 | 60.9 | 46.8 | 0.160 | 4.72 |
| 30 | 16.51 | 19.09 | 3.57 | 55.1 | 49.0 | 0.145 | 4.91 |
| 35 | 17.07 | 18.81 | 2.74 | 50.3 | 50.4 | 0.132 | 5.05 |
| 40 | 17.53 | 18.53 | 1.99 | 46.3 | 51.3 | 0.122 | 5.17 |
| 45 | 17.93 | 18.24 | 1.31 | 43.0 | 51.8 | 0.113 | 5.26 |
| 50 | 18.28 | 17.97 | 0.69 | 40.1 | 52.0 | 0.106 | 5.34 |

### tt, 27 C, VDD 1.8 V, VDDPA 3.3 V

Without a load the drain reads 8.1+51.9j ohm (-18.79 mS of susceptance), which an ideal 3.27 pF capacitor cancels.

| Load (ohm) | Gain (dB) | P1dB (dBm) | Pin at P1dB (dBm) | IDDPA (mA) | Drain efficiency (%) | Feed-coil drop (V) | Drain peak (V) |
|---|---|---|---|---|---|---|---|
| 25 | 16.86 | 20.66 | 4.80 | 70.7 | 49.9 | 0.186 | 5.31 |
| 30 | 17.53 | 20.36 | 3.83 | 63.4 | 51.9 | 0.167 | 5.52 |
| 35 | 18.08 | 20.04 | 2.96 | 57.5 | 53.2 | 0.151 | 5.67 |
| 40 | 18.54 | 19.71 | 2.17 | 52.6 | 53.9 | 0.139 | 5.79 |
| 45 | 18.94 | 19.40 | 1.46 | 48.6 | 54.3 | 0.128 | 5.89 |
| 50 | 19.28 | 19.09 | 0.81 | 45.2 | 54.4 | 0.119 | 5.97 |
<!-- sweep_load end -->

<!-- crossings -->
## Corner crossings

The whole amplifier at crossings that the sign-off corners leave out, run as `make tb` runs it:
S21 at the band centre (915 or 1750 MHz), the output power into 50 ohm at -3 dBm available
drive, and the mean supply currents over the last 20 cycles of that run. K min is the least
from 0.1 to 6 GHz and is shown for information. A band misses when S21 is under 18 dB or the
output power is under 14 dBm. The header of each run is written from the kit's continuous
model files with the resistor and capacitor corners given, and sign-off's options.
Views of the drawn cells: omn_bank extracted (build/folded/omn_bank.spice), pwr extracted (build/folded/pwr.spice).

Run: `tclsh flow/crossings.tcl -jobs 2` on commit 09a6016, run on 2026-12-23.

Bands that miss: 0 of 16.

| Crossing | Case | Devices | VDD / VDDPA (V) | Res / cap | Band | S21 (dB) | Pout (dBm) | IDD (mA) | IDDPA (mA) | K min | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | typical, for reference | tt, 27 C | 1.8 / 3.3 | nom / nom | 0 | 22.80 | 18.00 | 8.50 | 44.70 | 39.514 | pass |
| tt | typical, for reference | tt, 27 C | 1.8 / 3.3 | nom / nom | 1 | 24.23 | 18.51 | 7.10 | 52.54 | 20.246 | pass |
| ss_cold | slow and cold, typical passives | ss, -20 C | 1.62 / 3.0 | nom / nom | 0 | 24.04 | 17.83 | 8.65 | 44.40 | 33.197 | pass |
| ss_cold | slow and cold, typical passives | ss, -20 C | 1.62 / 3.0 | nom / nom | 1 | 25.54 | 18.69 | 7.19 | 55.12 | 17.229 | pass |
| ss_cold_hv | slow and cold at high supply | ss, -20 C | 1.98 / 3.6 | nom / nom | 0 | 24.45 | 19.10 | 8.90 | 50.57 | 30.442 | pass |
| ss_cold_hv | slow and cold at high supply | ss, -20 C | 1.98 / 3.6 | nom / nom | 1 | 25.96 | 19.66 | 7.37 | 59.58 | 15.617 | pass |
| ff_hot_lv | fast and hot at low supply | ff, 85 C | 1.62 / 3.0 | nom / nom | 0 | 19.82 | 15.79 | 7.80 | 35.06 | 55.588 | pass |
| ff_hot_lv | fast and hot at low supply | ff, 85 C | 1.62 / 3.0 | nom / nom | 1 | 21.00 | 16.01 | 6.81 | 39.78 | 33.058 | pass |
| ss_hot_hv | slow and hot at high supply | ss, 85 C | 1.98 / 3.6 | nom / nom | 0 | 21.70 | 17.66 | 8.53 | 42.81 | 39.201 | pass |
| ss_hot_hv | slow and hot at high supply | ss, 85 C | 1.98 / 3.6 | nom / nom | 1 | 23.45 | 17.83 | 7.23 | 48.52 | 20.136 | pass |
| ff_cold_rc | fast devices, high res and cap | ff, -20 C | 1.98 / 3.6 | high / high | 0 | 25.77 | 19.10 | 8.51 | 52.88 | 26.991 | pass |
| ff_cold_rc | fast devices, high res and cap | ff, -20 C | 1.98 / 3.6 | high / high | 1 | 26.65 | 19.81 | 6.83 | 63.55 | 15.005 | pass |
| ss_hot_rc | slow devices, low res and cap, hot | ss, 85 C | 1.62 / 3.0 | low / low | 0 | 20.77 | 16.52 | 8.33 | 37.34 | 51.501 | pass |
| ss_hot_rc | slow devices, low res and cap, hot | ss, 85 C | 1.62 / 3.0 | low / low | 1 | 22.20 | 16.81 | 7.34 | 42.58 | 31.300 | pass |
| ss_cold_rc | slow devices, low res and cap, cold | ss, -20 C | 1.62 / 3.0 | low / low | 0 | 23.46 | 17.82 | 8.62 | 43.29 | 39.633 | pass |
| ss_cold_rc | slow devices, low res and cap, cold | ss, -20 C | 1.62 / 3.0 | low / low | 1 | 24.60 | 18.40 | 7.47 | 51.49 | 24.516 | pass |
<!-- crossings end -->

<!-- seed_corners -->
## Mismatch seeds at the corners

The large-signal bench (`benches/ls.tcl`, as sign-off runs it) on chosen mismatch samples at
sign-off corners, schematic. A seed is the sign-off tool's sample number: the kit's mismatch with
`.option seed` set to it, the same draw as the quiescent row's sample of that number on the same
circuit. The quiescent columns are the seed's own idle power at the corner; the DC columns are
taken at 14 dBm output.

Seeds: 2 and 5 gave the highest and the lowest quiescent power of the 12 samples at tt (schematic), 48.00 and 41.61 mW.

Run: `tclsh flow/seed_corners.tcl -seeds "2 5" -corners "ss_hot ff_cold"` on commit f04befc, run on 2026-12-23.
Views of the drawn cells: `pwr` and `omn_bank` schematic (`build/xschem/pwr.spice`, `spice/omn_bank.spice`), from before the scripts took their extraction.

| Corner | Seed | Band | Quiescent VDD (mW) | Quiescent VDDPA (mW) | Run | Compression at 14 dBm (dB) | PAE (%) | Stress, 1.8 V (V) | P1dB out (dBm) | DC VDD at 14 dBm (mW) | DC VDDPA at 14 dBm (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 2 | 0 | 13.09 | 29.38 | ok | -0.248 | 23.90 | 1.6155 | 16.09 | 13.4 | 90.9 |
| ss_hot | 2 | 1 | 13.09 | 29.38 | ok | 0.142 | 22.92 | 1.6197 | 15.65 | 12.9 | 96.5 |
| ss_hot | 5 | 0 | 11.59 | 25.70 | ok | -0.581 | 24.58 | 1.6768 | 16.03 | 12.1 | 89.5 |
| ss_hot | 5 | 1 | 11.59 | 25.70 | ok | -0.169 | 23.28 | 1.6197 | 15.89 | 11.5 | 95.9 |
| ff_cold | 2 | 0 | 16.38 | 40.87 | ok | 0.395 | 20.58 | 1.9768 | 17.06 | 16.3 | 105.4 |
| ff_cold | 2 | 1 | 16.38 | 40.87 | ok | 0.571 | 20.64 | 1.9797 | 16.66 | 16.1 | 105.3 |
| ff_cold | 5 | 0 | 14.16 | 34.57 | ok | 0.138 | 21.28 | 1.9770 | 17.40 | 14.2 | 103.4 |
| ff_cold | 5 | 1 | 14.16 | 34.57 | ok | 0.359 | 21.20 | 1.9798 | 17.24 | 13.9 | 104.3 |
<!-- seed_corners end -->

<!-- op_points -->
## Operating point with reactive port loads

The whole amplifier in a plain transient from its own operating point (no .ic, no uic), with the
bench fixture's leads and 50 ohm pin drives, PD low, -3 dBm available at the band centre from
50 ohm, and the load named at RFOUT. The operating point column says how ngspice found it:
directly, or only by gmin stepping, source stepping or a transient operating point. The output's
peak is taken over the last 5 ns of the run. Schematic, sign-off corners.

Run: `tclsh flow/op_points.tcl` on commit 33f910e, run on 2026-12-23, 20.0 ns a run.
Views of the drawn cells: `pwr` and `omn_bank` schematic (`build/xschem/pwr.spice`, `spice/omn_bank.spice`), from before the scripts took their extraction.

| Corner | Band | Load | Operating point | Transient | Output peak (V) |
|---|---|---|---|---|---|
| tt | 0 | 50 ohm | gmin stepping | ran | 2.288 |
| tt | 0 | 19 ohm + 5 pF | gmin stepping | ran | 2.363 |
| tt | 0 | 10 ohm + 2 nH | gmin stepping | ran | 1.580 |
| tt | 0 | 100 ohm // 2 pF | gmin stepping | ran | 3.379 |
| tt | 0 | 500 ohm | gmin stepping | ran | 4.340 |
| tt | 1 | 50 ohm | direct | ran | 2.676 |
| tt | 1 | 19 ohm + 5 pF | direct | ran | 1.523 |
| tt | 1 | 10 ohm + 2 nH | direct | ran | 1.961 |
| tt | 1 | 100 ohm // 2 pF | direct | ran | 2.102 |
| tt | 1 | 500 ohm | direct | ran | 4.485 |
| ss_hot | 0 | 50 ohm | direct | ran | 2.038 |
| ss_hot | 0 | 19 ohm + 5 pF | direct | ran | 2.048 |
| ss_hot | 0 | 10 ohm + 2 nH | direct | ran | 1.296 |
| ss_hot | 0 | 100 ohm // 2 pF | direct | ran | 2.882 |
| ss_hot | 0 | 500 ohm | direct | ran | 4.323 |
| ss_hot | 1 | 50 ohm | direct | ran | 2.368 |
| ss_hot | 1 | 19 ohm + 5 pF | direct | ran | 1.402 |
| ss_hot | 1 | 10 ohm + 2 nH | direct | ran | 1.695 |
| ss_hot | 1 | 100 ohm // 2 pF | direct | ran | 1.928 |
| ss_hot | 1 | 500 ohm | direct | ran | 3.790 |
| ss_cold | 0 | 50 ohm | direct | ran | 2.288 |
| ss_cold | 0 | 19 ohm + 5 pF | direct | ran | 2.580 |
| ss_cold | 0 | 10 ohm + 2 nH | direct | ran | 1.590 |
| ss_cold | 0 | 100 ohm // 2 pF | direct | ran | 3.440 |
| ss_cold | 0 | 500 ohm | direct | ran | 4.718 |
| ss_cold | 1 | 50 ohm | direct | ran | 2.771 |
| ss_cold | 1 | 19 ohm + 5 pF | gmin stepping | ran | 1.788 |
| ss_cold | 1 | 10 ohm + 2 nH | direct | ran | 1.813 |
| ss_cold | 1 | 100 ohm // 2 pF | gmin stepping | ran | 2.478 |
| ss_cold | 1 | 500 ohm | direct | ran | 4.764 |
| ff_cold | 0 | 50 ohm | gmin stepping | ran | 2.476 |
| ff_cold | 0 | 19 ohm + 5 pF | gmin stepping | ran | 2.643 |
| ff_cold | 0 | 10 ohm + 2 nH | gmin stepping | ran | 1.774 |
| ff_cold | 0 | 100 ohm // 2 pF | gmin stepping | ran | 3.679 |
| ff_cold | 0 | 500 ohm | gmin stepping | ran | 4.320 |
| ff_cold | 1 | 50 ohm | gmin stepping | ran | 2.940 |
| ff_cold | 1 | 19 ohm + 5 pF | gmin stepping | ran | 1.639 |
| ff_cold | 1 | 10 ohm + 2 nH | gmin stepping | ran | 2.309 |
| ff_cold | 1 | 100 ohm // 2 pF | gmin stepping | ran | 2.269 |
| ff_cold | 1 | 500 ohm | gmin stepping | ran | 5.085 |
<!-- op_points end -->

<!-- settling -->
## Switch settling after a band change

`make settling` (commit 5f1b51a, run on 2026-12-23) steps BAND with the sequencer released in the other band and no drive, at each
corner with the kit's ngspice init, and times every switch S/D and gate node of both networks from the
switch code's change to the last time, before the mute's release, that it comes within 100 mV of its level
at the end of the run. Switches and drivers are schematic. The wait adds 25% and counts clocks of 32 MHz.
A node that is not within 100 mV at the release fails the run.
Views of the drawn cells: `pwr` and `omn_bank` schematic (`build/xschem/pwr.spice`, `spice/omn_bank.spice`), from before the scripts took their extraction.

| Corner | Switches | Code after BAND (ns) | Slowest node | Within 100 mV (us) | Wait (clocks) |
|---|---|---|---|---|---|
| ss_hot | on (band 0) | 288 | `v(xdut.xbank.xbank.n3)` | 0.394 | 16 |
| ss_hot | off (band 1) | 288 | `v(xdut.xbank.xbank.n3)` | 1.797 | 72 |
| ss_cold | on (band 0) | 288 | `v(xdut.xbank.xbank.n3)` | 0.372 | 15 |
| ss_cold | off (band 1) | 288 | `v(xdut.xbank.xbank.n3)` | 1.700 | 69 |
| tt | on (band 0) | 287 | `v(xdut.xbank.xbank.n3)` | 0.331 | 14 |
| tt | off (band 1) | 287 | `v(xdut.xbank.xbank.n3)` | 1.490 | 60 |

At the slow corners the waits come to 16 clocks when the switches turn on and 72 when they
turn off. The sequencer waits 24 and 75 clocks (`rtl/stebra_ctrl.sv`), so its waits cover them.
<!-- settling end -->

<!-- model_sweeps -->
## Model compression and two-tone records

The Verilog-A model (`model/stebra_pa.va`) with the committed cards of `model/cards/`, which the model
bench fits on the drawn core's extraction at each sign-off corner. Every figure in this table is
model. The compression sweep drives one tone from -25 dBm to 3 dB beyond the model's 1 dB compression
point, and PAE comes from the model's supply branch. The two-tone record drives two equal tones
5 MHz apart around the band's centre, and IM3 is the higher of the two third-order products
against one tone. The fit's ramp ends 4 dB beyond the drive that gives 14 dBm on the transistors,
so the model extrapolates near and beyond its 1 dB compression point. The data files are in
`build/model/sweeps/`.

Run: `make model-sweeps` on commit 07956a8, run on 2026-12-23.

| Corner | Band | Run | Gain at -25 dBm (dB) | P1dB out (dBm) | PAE at P1dB (%) | IM3 at 5 dBm per tone (dBc) |
|---|---|---|---|---|---|---|
| tt | 0 | ok | 22.85 | 17.22 | 34.5 | -34.53 |
| tt | 1 | ok | 24.25 | 17.11 | 31.6 | -41.59 |
| ss_hot | 0 | ok | 21.65 | 15.84 | 30.2 | -32.35 |
| ss_hot | 1 | ok | 23.64 | 15.61 | 27.2 | -36.49 |
| ss_cold | 0 | ok | 24.31 | 16.77 | 34.3 | -36.77 |
| ss_cold | 1 | ok | 26.11 | 17.08 | 33.0 | -43.68 |
| ff_cold | 0 | ok | 25.25 | 17.28 | 33.1 | -50.59 |
| ff_cold | 1 | ok | 25.50 | 17.11 | 30.9 | -44.90 |
<!-- model_sweeps end -->
