# Design failures

Each entry gives what failed, its cause and the fix. Figures name the run that showed them.

## Band 1 compressed 1.5 dB early at the drain's second harmonic

In a first chain run (schematic, tt, ideal bias, band 1 at -3 dBm) the output reached only
16.3 dBm and the gain had dropped 1.3 dB at 15 dBm, although the drain load was 36 ohm at
1750 MHz. The drain's 3.5 GHz component was 62% of its fundamental: the series coil and the plain
tank MIM resonated near 2.5 GHz and left about 100 ohm at the drain at 3.5 GHz, so the harmonic's
peaks drove the drain into the cascode's knee. The port trap shorts 3.5 GHz at the port only,
and the series coil stands between it and the drain.

Fix: the drain tank MIM became a series trap at 3.5 GHz (0.51 pF with 4.05 nH). At 1750 MHz it
still reads as 1.33 times its capacitance and takes part in the match; at 3.5 GHz the drain now
sees about 12 ohm. Band 1 then gave 17.0 dBm at -3 dBm and a 1 dB point near 15.6 dBm in the same
run.

## Interpolation returned whole numbers

Tcl divides integers as integers, so the crossing and interpolation code returned 1 instead of
1.5 for whole-number inputs. Every interpolation and segment average now uses double(), and the
tests feed whole numbers.

## The netlist reader parsed a deck's title

The device-stress reader read a deck's first line as circuit, and an apostrophe in a title broke
it. A deck's first line is now dropped as its title, and an included file stops at its .end, as
in ngspice.
