# Design failures

Each entry gives what failed, its cause and the fix. Figures name the run that showed them.

## Band 1 compressed 1.5 dB early at the drain's second harmonic

In a first chain run (schematic, tt, ideal bias, band 1 at -3 dBm) the output reached only
16.3 dBm and the gain had dropped 1.3 dB at 15 dBm, although the drain load was 36 ohm at
1750 MHz. The drain's 3.5 GHz component was 62% of its fundamental: the series coil and the plain
tank MIM resonated near 2.5 GHz and left about 100 ohm at the drain at 3.5 GHz, so the harmonic's
peaks drove the drain into the cascode's knee. The port trap shorts 3.5 GHz at the port only,
and the series coil stands between it and the drain.

Fix: the drain tank MIM became a series trap at 3.5 GHz (0.51 pF with 4.05 nH; 0.32 pF with
6.5 nH since the top device grew, entry D1 of the review table). At 1750 MHz it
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

## The bias reference rose with VDD and slowed start-up at ff_cold

The first bias reference's current rose 12-13% from VDD = 1.62 to 1.98 V at ff_cold (schematic,
bias bench), so on a 1 ms ramp it was still rising when VDD passed its minimum, and `startup`
read 29.8 us there. Drain-induced barrier lowering in the weak-inversion core device gave most
of it, and the PMOS mirror's channel-length effect the rest. The reference now has an NMOS
cascode on that device and PMOS cascodes on its mirror and outputs, and its current moves 1.6%
over the supply range. A cascode bias first taken from the core current deadlocked start-up, so
it comes from a resistor divider that PD opens. Start-up now settles from above (the start-up
device pulls the mirror gate low), within 1.0 us at every corner of the whole-amplifier bench.

## A raised mid node raised the power stage's current

Raising VCASC to put the mid node near 1.1 V raised the power stage's current by up to 43% at
ff_cold, because its replica's drain sat at 0.75 V. The replica's drain is now held at VGP +
0.3 V, within 0.05 V of the mid node at every corner.

## The load-line bench needed a capacitor, not an inductor

At 915 MHz the 7 nH feed coil already over-resonates the drain's 1 pF (the drain read 8.6 + j52
ohm), so the load-line bench cancels the drain's susceptance with an ideal capacitor (3.2 pF)
found by an AC run, not with an inductor.

## VDRV's load step is over 100 mV at ss_hot

`vdrv_step` reads 113 mV at ss_hot for the 2 to 12 mA step (79-93 mV elsewhere). The native
follower runs in weak inversion, where the step alone moves its gate-source voltage by
n UT ln 6, about 72 mV at 85 C, and the 400 um PD switch in its drain path adds about 20 mV.
Attempts: a follower of 80 units made both deviation and settling worse; an 800 um PD switch
gave 106 mV but let 3 uA flow in PD at ff_cold, because PD at 1.8 V does not fully turn off a
PMOS whose source is at 1.98 V. Both were reverted. The row stays on the pending list.

Third attempt (schematic, `signoff sim` at each corner): the PD switch grew to 1600 um with its
gate driven at the full VDD level from a buffer of its own, which removes the 3 uA leak of the
second attempt, and the follower's gate got 40 pF. The step now reads 94.7 mV at ss_hot and
67-79 mV elsewhere, settling within 1.4 ns; PD current stays under 0.3 uA. The row is met.

## Ground bounce and RF on the switch lines took logic past 2.0 V

At ff_cold, 3 dB beyond compression, the switch driver's output devices read 2.03 V. The bank
switches' floating gates coupled about 50 mV of RF back onto the gate line, and VSSPA bounced
about 60 mV on its 0.1 nH lead. The gate and S/D lines now have 2 pF each to VSS, the logic
runs from VDD through a 100 ohm and 20 pF filter, and the coil's cold end at VDRV has 60 pF, which
cut VDD's ripple from 36 to 17 mV peak to peak. The worst device then read 1.990 V in band 0.

## Smaller failures in the bias block's first pass

Each was met in the bias block's own benches (schematic, hand runs at the four corners).
- A single-finger replica carried -15% (ff_cold) to +33% (ss_hot) per finger against the
  multi-finger device, because the kit bins nf = 1 apart. Every replica now has two 5 um fingers,
  and finger widths stay at 5 um: a 3.5 um finger fell into another bin and moved VDRV 90 mV.
- A diode-connected native replica sits in triode near Vds = 0 because its threshold is below 0,
  and VDRV came out at 0.93 V. The replica's drain is now held 0.45 V above its gate through a
  resistor.
- In PD the start-up node floated near 1 V at ff_cold and turned the kick device on, drawing
  about 20 uA. A clamp pulls that node low in PD.
- The start-up branch let go at half of the reference's final level, so start-up took 2.4 us.
  Its release device is now long and narrow (0.42/4 um).
- A 5 ohm damping resistor in series with VDRV's 20 pF added 54 mV to the 10 mA step; it is now
  0.5 ohm.
- In the start-up bench, the forced copy collapsed under uic because its supply-lead nodes
  started at 0 V (they are preset with .ic), and a PD edge that coincided with a measure's start
  stopped ngspice (timing now starts 1 ns after the edge).

## Runs outside sign-off missed the kit's ngspice init

`make tb BAND=1` at tt read S21 23.79 dB and 18.36 dBm at -3 dBm, where `signoff sim` of the same
circuit read 24.97 dB and 18.75 dBm. signoff lays the kit's init (`set ngbehavior=hsa`, which the
kit's models need for their `nf` and `W` convention) in its run folders, but the benches' own
runs outside it, the sweeps and the switch bench's test ran bare, so their logs had no line
"Compatibility modes selected: hs a". Every run that the project starts now goes through
`deck::ngspice`, which copies the kit's spinit into the run folder as `.spiceinit` and fails on
a log without that line (`tests/flow/spiceinit.test`). `make tb BAND=1` then read 24.969 dB, as
the sign-off run does.

## Runs outside sign-off simulated the drawn core from its schematic

`make tb BAND=1` at tt read S21 24.81 dB where sign-off read 24.23 dB, and did not say why. Sign-off
takes `pwr` and `omn_bank` from their folded extraction, while `deck::setup` and the sweeps took
the xschem leaves and `spice/omn_bank.spice`. Fix: `deck::setup` and `deck::own_setup` assemble
every run outside sign-off from the folded extraction, or from the schematics with SCHEMATIC=1,
fail without `build/folded/` and name `make core-folded`, write the header as sign-off does (the
kit's continuous files and the `[spice]` options), and print the views on the run's first line
and at the top of each deck (`tests/benches/deck_views.test`). `make tb` then reads 22.8004 dB in
band 0 and 24.2294 dB in band 1, the sign-off run's figures at tt.

## A pin at the full rail took the control's input cell to 2.0 V

At ff_cold, 3 dB beyond compression, the control's input cell read a Vgs of 1.988 V: BAND sits at
1.98 V through its 50 ohm source while VSS bounced 12 mV on its lead. BAND and PD now reach the
logic, the switch drivers and the bias block through 20 kohm and 0.5 pF to VSS, so the gate
follows the cell's own ground at RF. In the next sign-off run (schematic, ff_cold) the input cell
no longer set the rail group's figure; the bias block's enable inverter still did (1.990 V).

## The reference loop amplified the mismatch of its PMOS sources

The locked `pq` row's 12 seeds at tt read 35.9 to 54.7 mW (sigma 13.6%). Runs with mismatch left
on in one group at a time (40 seeds each, schematic, tt) gave 13.4% from the core's three PMOS
sources and 11.6% from the one that was also the master of every output: the self-biased loop
multiplies its offset about 3.5 times. The core sources are now 96/6 um in six fingers, and the
outputs take their gate from a separate master fed by an NMOS copy of the core current. Giving
every output the core's area instead would have put about 130 pF on the reference's gate. A first
try at W/L 8 squeezed the NMOS cascode at ss_cold (Vds 0.091 V against Vdsat 0.093 V), so W/L
stays 16. Right after this change the 12 seeds read 41.97 to 45.28 mW, sigma 2.41%, and the two
supplies' currents correlated at 0.33 (schematic, `make supply-correlation`). On the final
circuit, after the VDRV and PD changes and the merge with the drawn core, the schematic reads
41.61 to 48.00 mW (sigma 1.83 mW, 4.2%, `signoff sim ... quiescent --corner tt --schematic`) and
the extraction 41.97 to 48.47 mW (4.18%): still under 5%, but the growth since the first
figure, mostly in VDDPA's share, has not been traced.

## More gate capacitance on VDRV's follower slowed start-up

60 pF on the follower's gate slowed VDRV's ramp, which reached the power stage's gate through the
interstage DC block; the VDDPA current overshot to 12.6 mA against 8.9 mA final and `startup`
read 2.4 us at ss_cold. 40 pF gives 1.96 us there.

## The PD switch's gate at VSS still saw the rail

With its gate tied low, the VDRV PD switch read a Vgs of 1.982 V at ff_cold, 3 dB beyond
compression. Its gate now rides on VDD through about 20 kohm, with about 200 kohm to VDD holding it
0.18 V above VSS (about 9 uA). The bias block's enable inverter, PD buffer and start-up pull-up
moved to a filtered rail (about 5 kohm and 4 pF) and PD has its own RC inside the block.

## A DC-blocked port load left a floating island

A plain transient of `stebra` at ff_cold in band 1 with 19 ohm and 5 pF at the port failed with
"Transient op failed, timestep too small". Both RF pins are DC-blocked inside, so with a
DC-blocked load RFOUT, the band-0 branch coil's far node and the load's midpoint had no DC path,
the matrix was singular and every stepping method failed. 10 kohm returns from RFIN to VSS and
from RFOUT to VSSPA (about 0.02 dB) made that deck run with no stepping. `make op-points` records
every corner, band and load; half of the operating points still need ngspice's gmin stepping,
which the circuit needed before this change too, and no single device was found to cause it.

## The bias block's operating point needs gmin stepping

After the DC returns, 17 of the 40 runs of `make op-points` still find their operating point only
by gmin stepping (every band-0 run at tt, every run at ff_cold, two band-1 loads at ss_cold). A
plain `.op` with every stepping method turned off reproduces the pattern, and `bias` alone, with
every other block cut away, needs 151 Newton iterations at tt and does not converge in 3000 at
ff_cold. The circuit has one solution (guesses at the reference's off and on states reach the same
point), and every node of the solution sees less than 41 kohm except the stacked PMOS node of each
switch driver. The trouble is on the way: the iterates leave the cascode mid points (ref_m, ref_s,
vgp_top, mirror_p_top) held only by junction leakage, so they run to thousands of volts, and at
ff_cold they lock into a two-point cycle in the VCASC leg (MN1 under MC1 into MQ0). Three attempts
were screened on the eight corner and band runs into 50 ohm (5 of 8 direct before):

| Attempt | Change | Direct |
|---|---|---|
| 1 | start-up pull-down MS3 at L = 4 um | 5 of 8, tt band 1 fails in place of band 0 |
| 2 | MQ0 at L = 2 um, then MC1 at L = 1 um as well | 4 of 8, then 2 of 8; the cycle moves to the VGD leg |
| 3 | 1 Mohm from ref_m and ref_s to VSS | 6 of 8, both ff_cold runs still fail |

None was kept. The product runs are not affected, because every bench forces its operating
point, and every plain run of `make op-points` goes through. The row `op_plain` stays in
`signoff/pending`; a bias whose inner nodes keep a DC path in every state is the likely way.

## The drawn bank's p-well junction was counted twice

The extraction of `omn_bank` holds Magic's fixed capacitor from each p-well to its deep n-well
(about 95 fF, 120 aF/um2), and `omn_branch` carries the kit's junction card for the same
junction. `flow/fold.tcl` now leaves Magic's capacitor out for the named well pairs and says so in
its report, since the card follows the bias and the corners. `make junction-ac` reads 212 fF at
tt inside `omn_branch` against 209 fF from the card alone (308 fF before).

## The cascode's drain coupled onto the mid node in the first drawn power stage

The first extraction of `pwr` read 2.026 V in `pwr_stress` at tt, against 1.616 V on the schematic:
0.54 pF from the drain to the mid node carried the drain's swing onto the mid node while the
stage was off. Keeping metal 1 on each column's own strap half and moving the drain bars to metal
4 cut it to 319 fF, and the figure to 1.777 V at tt (1.845 V at ss_cold).

## The drawn devices' stress still differs from the schematic

`ls_b1` at ff_cold read pwr M1's |Vds| 0.12 V higher on the extraction than on the schematic, and
the upper bank switch's |Vds| and |Vgd| about 0.1 V higher, against 50 mV of agreement. Five
attempts are recorded:

| Attempt | Change | D to MID | Result |
|---|---|---|---|
| 1 | drain bars on metal 4, metal 1 on each column's own strap half | 540 to 319 fF | above |
| 2 | the cascode's comb as 5 bar pairs of 4.4 um (MID, metal 3) and 4.2 um (D, metal 4) in place of 13 | 319 to 255 fF | M1 +87 mV in \|Vds\|, kept |
| 3 | the kit's deep n-well to substrate card in `omn_branch`, with Magic's 115 fF left out | | upper switch within 9 mV, lower switch +134 mV in \|Vds\|; reverted |
| 4 | the cascode's comb as 3 MID bars of 7.34 um on metal 4 and 3 D bars of 7.0 um on metal 5, reaching their straps through narrow stacked pads | 255 to 189 fF | M1 +53 mV in \|Vds\|, +92 mV in \|Vgd\|, kept |
| 5 | the extraction's capacitance as estimated wire loads in the schematic that runs with SCHEMATIC=1 (`flow/wire_loads.tcl`), each deep n-well's 115 fF to the substrate among them | 189 fF in both views | every 1.8 V device within 39.9 mV (upper switch \|Vds\|), M1 within 11.0 mV, kept |

Attempt 3 moved the mismatch from one switch to the other and put the well to substrate
capacitance on the schematic side, where the layout core's plan has it in the extraction, so it
was reverted. Two diagnostic runs name the cause: with the 255 fF from D to MID taken out of the
extraction M1 agrees within 23 mV, and with the 247 fF across each switch and 33 fF from each gate
to its S and D taken out the bank agrees within 26 mV. About 150 fF of the D to MID capacitance
lies in the cascode's own fingers and straps, where attempt 4 cannot reach (Magic, `pwr` alone
with and without its comb: 152 fF without it). With 3 bar pairs a finger's current runs up to
8.3 um along its metal 2 strap; 2 pairs would have cut the coupling to 181 fF but run 12.8 um,
about 1 mA a finger at 14 dBm. On the row's own figure (the larger of |Vgs| and |Vds|) both bank
switches agree within 37 mV, and M1 misses by 3 mV.

Attempt 5 leaves the layout and the xschem leaves alone. `make annotated` writes each drawn cell's
schematic with the extraction's capacitors from `flow/wire_loads.tcl` (`flow/annotate.tcl`, which
flattens a switch where a load reaches its gate). With only the capacitance named above (189 fF
from D to MID, 247 fF across each switch and 32-33 fF from each gate to its S and D), M1 agreed
within 11.3 mV, but the upper switch read 146 mV less |Vds| and |Vgd| on the schematic. The stack
then split its off voltage evenly, where the extraction gives the upper switch 1.475 V and the
lower one 1.307 V. The cause is each deep n-well's 115 fF to the substrate, which only the
extraction carried: through the p-well it loads the stack's middle node. With those two
capacitors added (unlike attempt 3, the extraction keeps Magic's, so both views carry the same
115 fF), every 1.8 V device agrees within 39.9 mV in |Vgs|, |Vds| and |Vgd| (`signoff sim
signoff/stebra.toml ls_b1 --corner ff_cold` against `SCHEMATIC=1 tclsh benches/ls.tcl 1 -corner
ff_cold`, run on the commit that adds `flow/wire_loads.tcl`).

## Smaller failures in drawing the core

- The VCASC feed resistor could not be drawn at L = 0.5 um: the generator draws the body 0.16 um
  shorter than L and the body must be at least 0.35 um. It is 0.52 um now, with every row met.
- The kit's generator places a device by its corner, and an old `.mag` in the folder was read back
  empty. The script centres each device itself and deletes old views before drawing.
- When the comb's bars took their own metals, the bank's two switches still passed the comb its
  old arguments, and `lvs:omn_bank` failed on the first build. Both calls now give each bar's width
  and metals, and `omn_bank` draws exactly as before.
- The cascode comb's wider metal 4 MID bars first fell 0.12 um beyond an edge of M1's MID bars at
  the MID bus, and Magic flagged the wide-metal spacing rule met4.5a. The cascode comb is shifted
  0.2 um to the left.
- Via 3 stacked on via 2 passed Magic's DRC and failed KLayout's (via3.1_b, via3.2). Vias to metal
  4 now sit only between the straps.
- The first `swbank` read a 10% high port swing because its VDDPA had no decoupling, and a drain
  current that started at its peak rang the leads and moved the floating wells. The bench carries
  the macro's decoupling and ramps its current over 5 cycles.

## Smaller failures in the benches and scripts of this round

- ngspice 45 does not read `ii()` in `.meas ac` ("can't parse 'ii'"), so the junction deck reads
  `imag(i(...))` in its control block.
- `sw_branch.test` stopped with "timestep too small" once the junction cards moved beside the
  switch: the kit's ps2dn card sat on the stand-ins' 1 kohm wells. The stand-ins have no wells,
  so the test drops the junction cards.
- signoff read the PD current of 0.1-0.2 nA at the cold corners (`startup.ipd_ua` about 1e-4)
  as a figure missing its unit prefix and reported the row as not measured. The figure is true,
  in uA, so the bench lists it in `as_printed`.
- Tcl's `string is double` accepts "nan", so the supply-correlation script let a NaN through;
  it now checks each number itself.
- The first seed script read the bench's output through a pipe that cannot redirect stdout, and
  stopped; it now reads the pipe and writes the output itself.
- `swbank` driven with the drain currents of the final extracted core (up to 57 mA of 2f0 in
  band 0, against 50 mA before) stopped at tt with "timestep too small" at 87 ns, on the VSS node
  of one phase copy; ss_hot and ff_cold ran. The circuit was not the cause. The run ended exactly
  on its 80th cycle, ngspice's last regular point fell 10 fs short of it, and a step of 20 fs or
  less does not converge there (the same deck ran with the end 50 fs or more past that point).
  The bench now runs on and pauses at the first point past the last cycle (`stop when` on a node
  that carries the time), and `deck::ngspice` passes such a run only when it was told to expect
  the pause and the log shows it.
- At the configurations' reltol of 1e-3, `swbank`'s floating p-wells and S/D nodes were pumped by
  the solver: at ff_cold in band 1 one p-well rose 0.2 V and the S/D nodes fell 0.1 V in 80
  cycles, where `ls_b1` holds them within 4 mV, and one copy read 80 mV apart alone and among
  eight. At 1e-4 and 1e-5 the levels agree with `ls_b1` within 1 mV, so `swbank` runs at
  reltol 1e-5 (with abstol 0.1 nA, since the default 1 pA stopped band 0 at its first step) and
  fails when any S/D level still moves more than 5 mV between its last two windows. `bank_sd_off`
  at ff_cold rose from 0.769 V to 0.885 V.

## The sequencer as transistors made every whole-circuit run ten times slower

Cause: the synthesised sequencer (51 kit cells at the time, 13 of them flip-flops of 28 devices) added about
400 MOSFETs to a circuit of about 150. One CW run of `ls_b1` at ff_cold took 87 s against 8.5 s
with the logic cut away; a stand-still clock made no difference, so the devices' evaluation was
the cost. `function_switch` would have run for about two hours. Fix: the whole-circuit runs
include an XSPICE view of the same synthesised netlist (`flow/ctrl_xspice.tcl`: a lookup table
from each cell's Liberty function, `d_dff` for each flop, explicit delays), in which the three
cells that drive MUTE, IMN_ON and OMN_ON stay transistors on the logic supply. The same CW run
took 9.6 s and its output power agreed with the transistor run within 0.001 dB. The large-signal
benches' run at P1dB + 3 dB keeps the transistor netlist, so that the logic's devices are judged
there.

## A node set did not hold the sequencer released in the S-parameter runs

Cause: the operating point of `sp_b0` at tt and ff_cold fell back on gmin stepping (the bias
block's known trouble, review F8), which drops node sets, and the flops settled cleared: S21 read
-77 dB. A node set on MUTE helped at tt only. Holding the latches through 1 kohm to the released
levels worked, but the XSPICE view made it unnecessary: its flip-flops start in the state given
to them, whatever the analog operating point does.

## The first settling run timed the bias's restart

Cause: `make settling` first took each node's settling up to the end of the run. In the input
network, MUTE's release restarts the bias, the driver gate's level moves, and the step couples
into the switch's S/D node through the branch MIM and decays through the same 20 kohm: at ss_hot
that read as 3.7 us, longer than the wait itself. Fix: the run takes each node while the bias is
muted, from the code's change to MUTE's release, against its level at the end of the run.

## One settling wait for both codes would have doubled the start-up time

Cause: the switches' S/D nodes settle in about 0.5 us when the switches turn on and about 2.4 us
when they turn off and rise to VDD/2 through the 20 kohm feeds and the 20 pF blocking MIM. One
wait of 100 clocks after every PD release would have added 3.1 us to the 2.0 us start-up at
ss_cold, near the 5 us limit. Fix: the code table gives each code its own wait (24 and 100 clocks).

## The kit's flip-flops passed 2.0 V on the logic rail

Cause: with the sequencer's transistors in `ls`'s run 3 dB beyond compression, the worst 1.8 V
device at ff_cold was an nfet inside every clocked `dfrtp`: its gate, the slave latch's input,
rose to 2.039 V (`ls_b1.vstress_v`), 60-75 mV above the 1.98 V logic rail, at each clock edge. A
bench of the logic alone gave the same lift on an ideal supply, so it is the cell's own charge
injection, not ripple. A 30 kohm feed that the clock's 4-6 uA would have pulled down did not help
in `ls`, whose runs last 46-87 ns from an operating point while that feed's time constant is
300 ns (2.002 V and 2.022 V). Fix: the logic runs from 0.94 of the filtered rail through a
10 kohm over 160 kohm divider with 10 pF, which holds from the operating point on. The worst
device in the rail group is then the BAND synchroniser's input gate at the pin's level, 1.986 V
in band 1 and 1.980 V in band 0 at ff_cold.

## The model's cards first missed sign-off's solver option

Cause: `make model-cards` runs the model bench outside sign-off and first left out the
configuration's `reltol=1e-3`, so its cards differed from sign-off's runs in the last digits. Fix:
the card script takes the `[spice] options` of `signoff/stebra.toml` into its header.

## A quarter-length model ramp first read 0.05 dB below the CW run

Cause: the model bench paired each output window of its drive ramp with the drive window that
ends at the same time, and the output lags the drive by the amplifier's group delay (0.84 ns in
band 0 and 0.46 ns in band 1, about 0.8 cycles). At a quarter of the old ramp's length the drive
rises 0.057 dB a cycle, and in a trial of the bench at tt (drawn core's folded extraction) the ramp
read -0.046 dB (band 0) and -0.047 dB (band 1) from the CW run and moved `err_b0_db` from 0.126 to
0.049 dB. Fix: each drive window ends one group delay,
taken from the S-parameter run's S21 phase, before its output window. The same ramp then reads
within 0.01 dB of the CW run at all four corners.

## Three slips in the first sequencer, found in review

- The logic's first divider (10 over 160 kohm) would have drawn 10.6 uA from VDD in PD at 1.8 V,
  over the 10 uA allowed. It is now 20 over 320 kohm (5.8 uA at 1.98 V).
- The first band-1 wait (100 clocks, S/D within 50 mV) would have made start-up from PD in band 1
  about 5.3 us at ss_cold, and `startup` judged band 0 only. The wait now takes the S/D nodes
  within 100 mV (75 clocks), and `startup` releases PD in band 1 too.
- The first sequencer changed the switch code one clock after MUTE, while the output still
  carried half its swing (`function_switch` at tt: 74% of the swing 20 ns after MUTE, 27% at 40 ns,
  1% at 60 ns). It now waits 6 clocks.

## The first start-up runs with the sequencer's clock lasted over 20 minutes

Cause: in the 1 ms supply ramps the clock ran from the later supply's minimum to the end of the
run, about 170 us of 32 MHz edges, and one ramp at ff_cold ran for more than 20 minutes. Fix: the
clock runs 320 cycles (10 us) from that point and stops; the flops hold their state without it.
Each of the clocked 10 us runs still took 1.5-2 minutes, and `startup` took 27 minutes at ff_cold
in CI, 96 CPU minutes over the four corners.

A second look showed that every clocked cycle costs about 250 solver steps (each edge posts the
logic's events as breakpoints), against about 100 steps for the whole unclocked 2 us reference,
and that nothing is clocked once the mute is released. Fix: the clock starts at PD's fall or at
the reset's release and runs 32 cycles in band 0 and 90 in band 1 (the release comes at the 26th
and 83rd edge); PD held and VDD absent run without it; every run fails unless MUTE is low over its
last microsecond, so a clock that stops too early cannot pass. The references hold 1 us instead of
2 us, and the 1 ms ramps take a 1 us step limit, since before the later supply's minimum they are
quasi-static and after it the clock's edges and the truncation error set the step. `startup` now
takes 94-105 s a corner. Against the previous bench (`signoff sim signoff/stebra.toml startup` on
c563ffd and d9e4b7c, schematic blocks with the drawn core extracted), every figure moved by at
most 1.2% of its margin (the final error), well under the tenth allowed:

| Corner | Figure | Before | After | Margin to the limit |
|---|---|---|---|---|
| ss_cold | `t90_us` | 4.5631 | 4.5634 | 0.437 us |
| ss_cold | `final_err_pct` | 0.099 | 0.0004 | 9.9% |
| ss_cold | `ipd_ua` | 4.6465 | 4.6465 | 5.35 uA |
| ss_cold | `vcasc_pd_v` | 2.352e-7 | 2.357e-7 | 0.1 V |
| ss_cold | `vcasc_novdd_v` | 0.044853 | 0.044853 | 0.055 V |
| ff_cold | `t90_us` | 3.7799 | 3.7776 | 1.22 us |
| ff_cold | `final_err_pct` | 0.119 | 0.0002 | 9.9% |
| ff_cold | `ipd_ua` | 7.2936 | 7.2936 | 2.71 uA |
| ff_cold | `vcasc_pd_v` | 3.688e-7 | 3.680e-7 | 0.1 V |
| ff_cold | `vcasc_novdd_v` | 0.056091 | 0.056091 | 0.044 V |

The final error fell because the clock no longer runs at the end of the runs: with it, the last
sample caught the logic's edge current.

## `function_switch` took 1060 s in one run

Cause: the run covered 9 us at a 12 ps step limit, and with the sequencer's XSPICE gates in the
circuit ngspice cuts the truncation tolerance from 7 to 1, so the step fell below 12 ps wherever
the output carried RF. Band 0 was within 0.2 dB 1.9 us after PD's fall and band 1 3.9 us after the
band edge, so a third of the run was settled output. Fix: the band edge moves from 3 us to 2.4 us
and the run ends at 7 us; the step limit is 17.86 ps (32 steps a cycle at 1750 MHz, 60 at 915 MHz),
the deck sets `xtrtol=7`, which keeps ngspice's usual tolerance, and solves with KLU. The run takes
about 306 s of CPU, against 803 s before, both at tt beside six other runs. Each step was measured
apart (`ngspice` on the sign-off deck of commit c563ffd, schematic blocks with the drawn core
extracted, tt):

| Run | Rows | CPU (s) | `pout_b0_dbm` | `pout_b1_dbm` | `switch_drift_mv` |
|---|---|---|---|---|---|
| before: band edge 3 us, 9 us, 12 ps | 779,863 | 803 | 18.069 | 18.517 | 19.407 |
| band edge 2.4 us, 7 us, 12 ps | 601,992 | 564 | 18.121 | 18.553 | 19.533 |
| and 17.86 ps, KLU | 469,851 | 427 | 18.121 | 18.547 | 19.578 |
| and no step limit, KLU | 387,603 | 401 | 18.119 | 18.546 | 19.532 |
| and 17.86 ps, KLU, `xtrtol=7` (kept) | 394,835 | 306 | 18.109 | 18.513 | 19.256 |
| no step limit, KLU, `xtrtol=7` | 158,532 | 170 | | not steady | |

The row `function_switch` has 4.07 dB of margin and `switch_settled` 10.6 mV; the kept run moved
them by 0.01 dB and 0.15 mV against the first line. The earlier band edge raised band 0's reading
by 0.05 dB, since its output still falls by that much between 2.4 and 3 us. Without a step limit
at the usual tolerance, band 1's last two windows differed by 0.025 dB and the run failed its
steadiness test.

## The first settling figure of `function_switch` timed the drive's pumping

Cause: `function_switch` first took the bank's slowest S/D node within 50 mV of its level at the end
of the run. Once the bias returns, the drive pumps that node by more than 50 mV, so the figure read
5.9 us against a 3.1 us wait. Fix: the bench takes how far the node still moves in the last 10
clocks before MUTE's release (19.4 mV at tt, row `switch_settled`, at most 30 mV).

## Smaller failures in the logic and its flow

- Synthesis gave IMN_ON and OMN_ON one net, which the SPICE writer rejects; `synth_ctrl.tcl` splits
  the port nets and puts a buffer between them.
- Tcl's `string is double` accepts INF, which OpenSTA prints for an unconstrained path; the slack
  reader takes finite decimals only.
- The stock flow ignores RESULTS_DIR, LOG_DIR and the other folder settings in its config.mk; they
  go on the make command line.
- This OpenROAD's `report_worst_slack` has no `-corner` option, so each corner is timed in an
  OpenROAD run of its own.
- Verilator with the kit's cell models ran the gate-level netlist wrongly (data passed through a
  flop on the same edge); Icarus matched the RTL exactly, so `ctrl_reset` runs the gate level in
  Icarus and `ctrl_tb` runs the RTL in Verilator.
- A test in `ctrl_tb` expected the mute to hold for the longer wait after PD fell at a clock edge
  in band 0, whose wait is the shorter one; it now takes the band's own wait.
