# Stebra behavioural model

`stebra_pa.va` is a memoryless Verilog-A model of the whole amplifier in one band, compiled by
OpenVAF (`make osdi` writes `build/model/stebra_pa.osdi`). Each band has its own card, so a deck
that needs both bands instantiates `stebra_b0` and `stebra_b1` from the same file.

## Equations

The input is a 50 ohm resistor, so a matched source of available power P gives an input
amplitude x = sqrt(2 * 50 * P). The output is a Thevenin source of 2 g y(x) behind 50 ohm, where
g is the small-signal voltage gain (S21 at the band's centre) and y is an odd polynomial held at
its peak:

    y(x) = x (1 + a3 x^2 + a5 x^4)      for |x| below the peak x_p
    x_p^2 = (3 a3 + sqrt(9 a3^2 - 20 a5)) / (-10 a5)

Into 50 ohm the output voltage is g y(x). A positive a3 gives the gain expansion that the
transistors show before compression (up to about 0.8 dB above S21 at some corners), and a5 must be negative.
The supply terminal `sup` draws iq + kq |v(out)|, which averages like a class-AB stage's drain
current. Tie it to a source at VDDPA. The branch carries the DC power of both supplies referred to
VDDPA, so PAE curves can come from the model.

| Parameter | Unit | Meaning |
|---|---|---|
| `gain_db` | dB | small-signal gain, S21 at 915 or 1750 MHz |
| `a3` | 1/V^2 | cubic term of the input voltage |
| `a5` | 1/V^4 | quintic term, negative |
| `iq` | A | supply current with no drive, at VDDPA |
| `kq` | A/V | supply current per volt of \|v(out)\| |
| `rin`, `rout` | ohm | 50 |

The model has no AM-PM. A memoryless odd curve gives both third-order products the same level,
and the two-tone figure is read from the higher one, so phase conversion was left out.

## Cards

`model/cards/CORNER.spice` holds the two `.model` lines of one sign-off corner. `make model`
writes them through `flow/model_cards.tcl`, which runs the `model` bench
(`benches/model.tcl`) at each corner with the kit's corner files, the corner's resistor and
capacitor corners, and the drawn core's folded extraction, exactly as sign-off gives them to the
bench. That route was chosen over taking the card from a `signoff sim` run folder because four
corners can then run side by side without sharing signoff's run folder, and because a fault's
copy rebuilds them with one make target. sign-off's `[[rebuilt]]` check holds the committed cards
to the rebuilt ones.

## Fit

In each band the bench takes S21 and its group delay at the band's centre from an S-parameter
run, then ramps the drive on the transistors before the 14 dBm drive is known. S21 sets the ramp:
it holds -25 dBm for 10 cycles, climbs in 40 cycles to 12 dB below the drive that S21 alone would
need for 14 dBm, and then climbs 17 dB in 300 cycles, to 5 dB beyond that drive. The last dB is
headroom, because the transistors' gain at 14 dBm lies up to 0.6 dB from S21. Drive, output and
DC power come from windows of four cycles, and each drive window ends one group delay (about 0.8
cycles) before its output window, so that every output is paired with the drive that made it.

The drive that gives 14 dBm on the transistors is then found by CW runs of 80 cycles, read over
windows of 10 cycles as `ls` reads them. The first run takes the ramp's drive for 14 dBm, and its
miss over the ramp's slope gives the second, and secant steps follow if needed. In `make model`
on commit 7170bd6 the first run landed within the search's 0.02 dB at every corner, so each band
took one CW run. The CW run at the 14 dBm drive is no fit point.

a3 and a5 are fitted to the ramp's output power in dB up to 4 dB beyond the 14 dBm drive, with the
gain held at S21, and iq and kq to its DC power over the top 15 dB of that output. The model is
then run at the 14 dBm drive, and its output is compared with the CW run's (`err_b0_db`,
`err_b1_db`). Two tones 5 MHz apart are driven on the model until each gives 5 dBm, for
`im3_b0_dbc` and `im3_b1_dbc`. The bench also prints `ramp_cw_b*_db`, the ramp's output at the
14 dBm drive against the CW run's. It fails above 0.1 dB, which would mean a ramp too fast for the
bias.

Without the group delay step, a ramp of this length read 0.05 dB below the CW run at tt (see
`doc/failures.md`). With it, the ramp reads within 0.01 dB of the CW run at every corner.

An odd polynomial with a limiter was taken over a Rapp curve because Rapp cannot expand. With
two shape parameters the fit leaves about 0.1 dB rms on the band-0 ramp at tt. A seventh-order
term halved that to 0.05 dB in a trial on the same ramp (schematic), at the cost of a third
parameter and a peak that needs a numerical root.

## Fit quality

From `make model MODEL_JOBS=2` on commit 7170bd6 (drawn core's folded extraction): the rms and
worst output error of the fitted curve over the fitted range of the ramp, the ramp against the
CW run at the 14 dBm drive, and the worst miss of the supply branch on the ramp's DC power over
the top 15 dB of output. The worst negative errors sit at the top of the fitted range, 4 dB
beyond the 14 dBm drive, and the positive ones of band 1 at the cold corners at low drive. PAE
from the model carries the supply branch's miss, up to 7% of the DC power.

| Corner | Band | Rms (dB) | Worst (dB) | Ramp against CW (dB) | DC miss (%) |
|---|---|---|---|---|---|
| tt | 0 | 0.114 | -0.238 | -0.001 | -3.9 |
| tt | 1 | 0.036 | -0.097 | 0.000 | -4.7 |
| ss_hot | 0 | 0.159 | -0.246 | -0.002 | -3.3 |
| ss_hot | 1 | 0.119 | -0.338 | 0.009 | -2.9 |
| ss_cold | 0 | 0.088 | -0.194 | 0.001 | -4.5 |
| ss_cold | 1 | 0.066 | 0.100 | 0.001 | -4.8 |
| ff_cold | 0 | 0.081 | -0.178 | 0.001 | -4.8 |
| ff_cold | 1 | 0.073 | 0.109 | -0.006 | -6.9 |
