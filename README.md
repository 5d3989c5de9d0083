# Stebra

Stebra is a band-switchable class-AB power amplifier macro for a multiband IoT radio in SKY130.
It gives at least 14 dBm at 1 dB compression in the 902-928 MHz band (band 0) and the
1710-1785 MHz band (band 1), from one 50 ohm input to one 50 ohm output. A common-source driver
on the 1.8 V domain feeds a cascode power stage on 3.0-3.6 V. Both matching networks retune with
switched MIM capacitors, and every switch is a deep-n-well nfet_01v8 with a resistively floated
body, a resistive gate feed and a balanced DC path through two equal resistors.

```
RFIN -[imn]-[drv]-[ism]-[pwr]-[omn]-+- RFOUT
       |      |     |     |        [omn_bank]
       +------+--[bias]---+           |
BAND --[stebra_ctrl]--[swdrv] x2 -----+
```

## Status

The first cut is being built. Every row of the specification that is not met yet, and every part
not built yet, is listed in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make tb BAND=0 CORNER=tt TEMP=27 VDD=1.8 VDDPA=3.3` | one run of the whole amplifier |
| `make check` | builds everything from source, runs the unit tests and the whole sign-off |

`.ci/run` installs what it needs and calls `make check`.

## Tools

The project needs ngspice 45, xschem, Yosys, Tcl 8.6 with tcllib, the SKY130 kit under
`$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the specification.
Only a last line `SIGNOFF PASS` from `signoff run signoff/stebra.toml` means signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.
