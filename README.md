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

<!-- results: written by flow/readme_results.tcl -->
<!-- results end -->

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
