# Sweeps

The scripts flow/sweep_leads.tcl, flow/sweep_load.tcl and flow/crossings.tcl write this page
(`make sweep-leads`, `make sweep-load` and `make crossings`). Each run replaces its own
section, so change the scripts rather than the page.

<!-- sweep_leads -->
## Package lead inductance

The whole amplifier's S-parameters at tt, 27 C, VDD 1.8 V and VDDPA 3.3 V, with every lead
inductance of the bench fixture scaled. At scale 1 each supply lead is 1 nH + 0.2 ohm and each
ground lead 0.1 nH + 0.05 ohm. Scale 0 shorts the inductances and keeps the resistances.
S21 is taken at the band centre (915 or 1750 MHz), S11 is the worst in band, and K and mu are
the least from 0.1 to 6 GHz.

Run: `tclsh flow/sweep_leads.tcl` on commit 2de30b4 with uncommitted changes, run on 2026-12-22.

| Lead scale | Band | S21 (dB) | S11 (dB) | K min | K at (GHz) | mu min | mu at (GHz) | Note |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 23.77 | -11.12 | 137.147 | 1.32 | 1.048 | 0.10 | under the 1.2 budget |
| 0 | 1 | 26.50 | -13.83 | 38.911 | 1.58 | 1.055 | 0.10 | under the 1.2 budget |
| 1 | 0 | 23.61 | -11.33 | 38.940 | 1.58 | 1.049 | 0.10 | under the 1.2 budget |
| 1 | 1 | 25.93 | -12.54 | 20.967 | 2.19 | 1.056 | 0.10 | under the 1.2 budget |
| 2 | 0 | 23.51 | -11.55 | 14.049 | 1.59 | 1.050 | 0.10 | under the 1.2 budget |
| 2 | 1 | 25.42 | -11.53 | 5.675 | 2.23 | 1.057 | 0.10 | under the 1.2 budget |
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

Run: `tclsh flow/sweep_load.tcl` on commit 2de30b4 with uncommitted changes, run on 2026-12-22.

The largest load swept, 50 ohm, reaches 16.0 dBm at ss, 85 C, so the limit lies above the sweep.

### ss, 85 C, VDD 1.62 V, VDDPA 3.0 V

Without a load the drain reads 8.5+52.5j ohm (-18.56 mS of susceptance), which an ideal 3.23 pF capacitor cancels.

| Load (ohm) | Gain (dB) | P1dB (dBm) | Pin at P1dB (dBm) | IDDPA (mA) | Drain efficiency (%) | Feed-coil drop (V) | Drain peak (V) |
|---|---|---|---|---|---|---|---|
| 25 | 17.74 | 17.72 | 0.98 | 49.7 | 39.7 | 0.131 | 4.40 |
| 30 | 18.41 | 17.56 | 0.14 | 45.4 | 41.8 | 0.120 | 4.58 |
| 35 | 18.96 | 17.31 | -0.66 | 41.7 | 43.0 | 0.110 | 4.70 |
| 40 | 19.43 | 17.02 | -1.40 | 38.5 | 43.6 | 0.101 | 4.80 |
| 45 | 19.82 | 16.72 | -2.10 | 35.8 | 43.7 | 0.094 | 4.88 |
| 50 | 20.16 | 16.42 | -2.75 | 33.5 | 43.6 | 0.088 | 4.94 |

### tt, 27 C, VDD 1.8 V, VDDPA 3.3 V

Without a load the drain reads 8.6+52.1j ohm (-18.69 mS of susceptance), which an ideal 3.25 pF capacitor cancels.

| Load (ohm) | Gain (dB) | P1dB (dBm) | Pin at P1dB (dBm) | IDDPA (mA) | Drain efficiency (%) | Feed-coil drop (V) | Drain peak (V) |
|---|---|---|---|---|---|---|---|
| 25 | 18.42 | 19.69 | 2.26 | 62.1 | 45.4 | 0.164 | 5.08 |
| 30 | 19.09 | 19.45 | 1.36 | 56.2 | 47.5 | 0.148 | 5.28 |
| 35 | 19.63 | 19.17 | 0.53 | 51.3 | 48.8 | 0.135 | 5.43 |
| 40 | 20.09 | 18.86 | -0.24 | 47.1 | 49.4 | 0.124 | 5.55 |
| 45 | 20.49 | 18.56 | -0.93 | 43.7 | 49.8 | 0.115 | 5.64 |
| 50 | 20.83 | 18.25 | -1.58 | 40.7 | 49.7 | 0.107 | 5.71 |
<!-- sweep_load end -->

<!-- crossings -->
## Corner crossings

The whole amplifier at crossings that the sign-off corners leave out, run as `make tb` runs it:
S21 at the band centre (915 or 1750 MHz), the output power into 50 ohm at -3 dBm available
drive, and the mean supply currents over the last 20 cycles of that run. K min is the least
from 0.1 to 6 GHz and is shown for information. A band misses when S21 is under 18 dB or the
output power is under 14 dBm. The header of each run is written from the kit's continuous
model files with the resistor and capacitor corners given.

Run: `tclsh flow/crossings.tcl` on commit 2de30b4 with uncommitted changes, run on 2026-12-22.

Bands that miss: 0 of 16.

| Crossing | Case | Devices | VDD / VDDPA (V) | Res / cap | Band | S21 (dB) | Pout (dBm) | IDD (mA) | IDDPA (mA) | K min | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | typical, for reference | tt, 27 C | 1.8 / 3.3 | nom / nom | 0 | 23.61 | 17.91 | 8.34 | 44.11 | 38.940 | pass |
| tt | typical, for reference | tt, 27 C | 1.8 / 3.3 | nom / nom | 1 | 25.93 | 18.80 | 6.88 | 52.80 | 20.967 | pass |
| ss_cold | slow and cold, typical passives | ss, -20 C | 1.62 / 3.0 | nom / nom | 0 | 25.23 | 17.91 | 8.75 | 44.74 | 32.572 | pass |
| ss_cold | slow and cold, typical passives | ss, -20 C | 1.62 / 3.0 | nom / nom | 1 | 27.48 | 18.98 | 7.20 | 55.50 | 17.337 | pass |
| ss_cold_hv | slow and cold at high supply | ss, -20 C | 1.98 / 3.6 | nom / nom | 0 | 25.53 | 19.11 | 8.91 | 50.59 | 30.494 | pass |
| ss_cold_hv | slow and cold at high supply | ss, -20 C | 1.98 / 3.6 | nom / nom | 1 | 27.77 | 20.03 | 7.32 | 60.61 | 16.084 | pass |
| ff_hot_lv | fast and hot at low supply | ff, 85 C | 1.62 / 3.0 | nom / nom | 0 | 21.28 | 16.21 | 7.76 | 36.63 | 55.434 | pass |
| ff_hot_lv | fast and hot at low supply | ff, 85 C | 1.62 / 3.0 | nom / nom | 1 | 23.50 | 17.01 | 6.53 | 43.23 | 30.187 | pass |
| ss_hot_hv | slow and hot at high supply | ss, 85 C | 1.98 / 3.6 | nom / nom | 0 | 22.42 | 17.36 | 8.30 | 41.51 | 40.406 | pass |
| ss_hot_hv | slow and hot at high supply | ss, 85 C | 1.98 / 3.6 | nom / nom | 1 | 25.16 | 18.06 | 6.99 | 48.42 | 21.476 | pass |
| ff_cold_rc | fast devices, high res and cap | ff, -20 C | 1.98 / 3.6 | high / high | 0 | 28.10 | 19.55 | 8.78 | 54.74 | 25.010 | pass |
| ff_cold_rc | fast devices, high res and cap | ff, -20 C | 1.98 / 3.6 | high / high | 1 | 29.65 | 20.70 | 6.61 | 68.62 | 12.567 | pass |
| ss_hot_rc | slow devices, low res and cap, hot | ss, 85 C | 1.62 / 3.0 | low / low | 0 | 21.54 | 16.23 | 8.16 | 36.77 | 51.282 | pass |
| ss_hot_rc | slow devices, low res and cap, hot | ss, 85 C | 1.62 / 3.0 | low / low | 1 | 23.89 | 17.01 | 7.18 | 42.61 | 32.072 | pass |
| ss_cold_rc | slow devices, low res and cap, cold | ss, -20 C | 1.62 / 3.0 | low / low | 0 | 24.61 | 17.82 | 8.72 | 43.87 | 38.364 | pass |
| ss_cold_rc | slow devices, low res and cap, cold | ss, -20 C | 1.62 / 3.0 | low / low | 1 | 26.44 | 18.70 | 7.53 | 52.32 | 24.104 | pass |
<!-- crossings end -->
