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

## The kit's p-well junction card stopped every transient

With the kit's p-well to deep n-well diode around each switch, the whole amplifier stopped at
t = 0 in band 1 with "timestep too small". The card's series resistance (900e-12, scaled by an
area in um2) leaves about 1e-12 ohm in series with the floating p-well, and ngspice loses that
node: a false 29 uA flowed at DC in one cell. `sw` now carries a copy of the card, named
`sw_pw2dn`, with rs = 900 (1.3 ohm for the drawn well), and every other value and corner
parameter of the kit's. The substrate junction is still the kit's own.

## The switch driver's follower had no headroom

A class-AB follower drove the switches' S/D bias node in the first swdrv. A pfet_01v8 needs about
1 V of gate-source voltage plus its body effect, which leaves no room at VDD = 1.62 V, and the
follower made the whole amplifier's transient stiff. The S/D level now comes from a switched
divider at 0.45 VDD. It settles in about 7 us into the branches' 120 pF of blocking MIM, which
the band change has to wait for.

## Gear integration stopped the large-signal runs

With `option method=gear` the whole-amplifier transient stopped at 2.1 ns with "timestep too
small" on the VDD lead. The benches use ngspice's default trapezoidal integration, which ran
every corner.

## The supply lead rang with the driver's RF current

The driver's drain current returned through the VDRV follower and the VDD lead, whose 1 nH
resonated with the 40 pF decoupling near 0.8 GHz. VDD swung 1.71-1.89 V at -3 dBm in band 0 (tt,
schematic), and a 1.8 V device in the switch driver read 2.04 V at ff_cold, over the 2.0 V limit.
The coil's cold end now has 20 pF of its own, and VDD has 80 pF with half of it behind 5 ohm;
the swing fell to 1.78-1.81 V in the same run.

## The power stage compressed from small signal upwards

At the first whole sign-off run (schematic), compression at 14 dBm was 2.7 dB at ss_hot and the
1 dB point 11.3 dBm at ff_cold. Three causes, each found in a chain run that replaced one part:
- The cascode's mid node swung 0.45 V at compression with 1200 um of 5 V top device and a DC
  level of 0.84 V, so the bottom device reached triode on each current peak. The top device is
  now 2400 um and VCASC puts the mid node near 1.1 V.
- The driver's current swing was large for the power gate's swing, because the interstage
  damping (150 ohm) and the gate shunt (300 ohm) kept its impedance low. They are now 250 and
  500 ohm.
- The power stage sat at 15.6 uA/um, above class AB's flat-gain point, and its gain fell from the
  smallest drive. About 30% less quiescent current (30 mV less gate bias) kept the gain within
  0.4 dB up to 14 dBm at every corner in the same chain runs.
