Stebra design review
====================

The plan was reviewed three times before any circuit existed, once more while the first cut
was built, twice on the first cut and its layout core (F and G), once on the changes that
repaired the first cut and drew the core (H), once on the clocked sequencer, its pins and its
supply (J), and once on the built specification (K). Every finding below changed the plan or the
circuit, except K2 and K6, which wait for parts not built yet. The last column names the test or
run that shows that the fix holds, or the part that it waits for. Rows of the sign-off
configuration are named as ``bench.figure``; ``signoff/pending`` lists every row that is not met
yet.

Severity: serious findings would ship a part that misses a binding row or cannot be signed off
honestly; minor ones cost margin or clarity.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - VCASC from a 1.62-1.98 V bias block cannot reach the 2.2-2.6 V that the cascode needs; the
       mid node sits at 0.3-0.5 V at ss_hot and P1dB falls below 14 dBm.
     - serious
     - VCASC comes from a leg of 5 V devices on VDDPA, mirrored from the VDD reference, and is
       0 V in PD and without VDD.
     - ``startup.vcasc_pd_v`` and ``startup.vcasc_novdd_v`` (VCASC while VDDPA leads VDD in both
       ramps, and with VDD held at 0); ``ls_b0/1.peak_mid_v`` at every corner.
   * - R2
     - A 40-50 ohm load saturates near 15.5 dBm at the drain at 3.0 V.
     - serious
     - The load is derived at ss and 3.0 V: 36 ohm in both bands, feed-coil drop inside the
       derivation.
     - ``omn_z`` prints the drain load in each band; ``ls_b0/1.p1db_out_dbm`` and
       ``ls_b0/1.feed_drop_v`` at every corner; ``make sweep-load`` (25-50 ohm at ss_hot and tt, ``doc/sweeps.md``).
   * - R3
     - PAE at ff_cold misses 18% inside the first current windows.
     - serious
     - Currents sized for ff_cold, a reference that does not rise when fast and cold, output
       loss budgeted.
     - ``ls_b0/1.pae_pct`` with ``p_vdd_mw`` and ``p_vddpa_mw`` at every corner; DC roll-up in
       the README.
   * - R4
     - Driver drain and power-stage gate pass 2.0 V at P1dB + 3 dB.
     - serious
     - The driver's drain is fed from VDRV, which does not follow VDD; node peaks are printed.
     - ``ls_b0/1.peak_driver_drain_v``, ``peak_power_gate_v`` and ``drain_hd2_dbc`` at P1dB + 3 dB;
       ``ls_b0/1.vstress_v`` covers every 1.8 V device.
   * - R5
     - No second-harmonic termination; band 0's 2f0 lands on band 1's network.
     - serious
     - Band 0's 2f0 is shorted at the port by the switched bank branch; band 1's 3.5 GHz is
       trapped at the port and, since the first cut (D1 below), at the drain.
     - ``omn_z`` prints Z at the drain at f0 and 2f0 and Z at the port at 2f0 in each band;
       ``ls_b0/1.hd2_dbc``.
   * - R6
     - The switch-bias fault moves no gating row.
     - serious
     - A ``swbank`` bench on the real network carries the drawn bank's row, with project rows on
       the off stack's S/D level and the power the off branch takes.
     - ``swbank.vstress_v``, ``swbank.sd_dc_low_b1_v`` and ``swbank.p_bank_b1_mw`` on the
       extraction at every corner; the planted fault ``switch_sd_zero`` (S/D returned to 0 V in
       ``swdrv``) turns ``bank_sd_off`` from 0.63-0.83 V to below 0 V and is caught.
   * - R7
     - ``vstress`` measured to ground gives false fails and silent partial figures.
     - serious
     - The device list comes from the netlist that runs; per-device differences; an empty list
       or a missing node fails.
     - ``tests/measure/stress.test``. ``ls_b1`` at ff_cold finds 98 devices of 1.8 V on both the
       schematic and the extraction, and every device but the drawn ones agrees within 40 mV.
       ``pwr`` M1 reads |Vds| 1.454 V extracted against 1.401 V and |Vgd| 1.303 V against
       1.211 V; the upper bank switch's |Vds| and |Vgd| read about 0.1 V high, while its larger
       of |Vgs| and |Vds| agrees within 2 mV. The cause is the extracted D to MID capacitance
       (189 fF after four attempts, about 150 fF of it inside the cascode's fingers and straps)
       and the capacitance across each switch. With those capacitors and each deep n-well's
       115 fF to the substrate back-annotated as estimated wire loads in the schematic view
       (``flow/wire_loads.tcl``, ``SCHEMATIC=1``), every 1.8 V device agrees within 39.9 mV
       (attempt 5 in ``doc/failures.md``); with the named capacitors alone the upper switch
       missed by 146 mV.
   * - R8
     - ``startup`` could pass on a block that does not start.
     - serious
     - From zero, ramps of 1 us and 1 ms in both orders and together, PD pulses of 20 ns,
       200 ns and 2 us, t0 at the later supply's minimum.
     - ``startup.t90_us`` and ``startup.final_err_pct`` at every corner; the copy without the
       start-up branch waits for the bias fault (``fault_bias``).
   * - R9
     - Honest steady state does not fit CI's time.
     - serious
     - Forced operating point, steady windows checked to 0.02 dB, time constants of 100 ns or
       less, a time budget by bench.
     - ``measure::steady`` fails any run whose two last windows differ by more than 0.02 dB;
       the README's time budget.
   * - R10
     - Ideal supplies and one ground make K, mu and S21 dishonest.
     - serious
     - Separate VSSPA; every bench feeds supplies through 1 nH + 0.2 ohm and grounds through
       0.1 nH + 0.05 ohm; the macro decouples its own supplies.
     - ``benches/stebra_fixture.inc`` in every whole-circuit bench; ``sp_b0/1.k_min`` and
       ``mu_min``; ``make sweep-leads`` records k_min and mu_min with the leads at 0, 1 and 2 times (``doc/sweeps.md``).
   * - M1
     - PD must act without the clock.
     - minor
     - PD goes straight to the bias block and the switch drivers.
     - ``startup.ipd_ua`` with PD held and no clock.
   * - M2
     - Band-change settling rides on high-value resistors into blocking MIMs.
     - minor
     - The settling time is measured at the slow corners and sets the sequencer's wait for each
       switch code: 24 clocks of 32 MHz when the switches turn on, 75 when they turn off (S/D
       within 100 mV after 0.39 and 1.80 us at ss_hot, each plus at least 25%).
     - ``make settling`` (``doc/sweeps.md``) at ss_hot, ss_cold and tt; ``function_switch``
       prints ``mute_wait_ns`` and ``switch_drift_mv``, how far the slowest S/D node still moves
       in the last 10 clocks before the release, held to 30 mV by the project row
       ``switch_settled``.
   * - M3
     - The coil's Q between the bands was misquoted.
     - minor
     - The coil model gives Q 10.0 at 915 and 1750 MHz, 10.5 at 1.27 GHz, 6.7 at 3.5 GHz.
     - ``spice/coil.spice``.
   * - M4
     - ``pq`` must run on the extraction once the core is drawn.
     - minor
     - It runs with ``pwr`` and ``omn_bank`` from their extraction.
     - ``quiescent.pdiss_mw``: 12 seeds 41.97-48.47 mW, sigma 4.18% of the mean
       (``make supply-correlation``), with the core extracted.
   * - M5
     - V_ON of 1.9 V contradicted the 1.85 V device budget.
     - minor
     - V_ON is at most 1.85 V at VDD = 1.98 V.
     - ``benches/swdrv_dc.sp`` prints the gate level at ff_cold.
   * - M6
     - The power gate's capacitance rises with drive and detunes the interstage.
     - minor
     - Budgeted in the compression row.
     - ``ls_b0/1.comp_db``.
   * - S1 (second review)
     - ``startup`` passes when the bias never starts, since t90 is taken against leakage.
     - serious
     - t90 and the final error are taken against the forced operating point's current in the
       same bench; a project row holds ``final_err_pct`` to 10.
     - ``startup.final_err_pct`` at every corner.
   * - S2 (second review)
     - A band-0 2f0 trap at the drain shorts band 1.
     - serious
     - No band-0 trap at the drain; the switched bank branch shorts 1830 MHz at the port.
     - ``omn_z`` prints the share of power that the traps take at f0 in each band.
   * - S3 (second review)
     - A power-down pin that does nothing passes every row.
     - serious
     - ``startup`` holds PD with both supplies up and prints the current and VCASC; VCASC is
       also read with VDD at 0; project rows hold them to 10 uA and 0.1 V.
     - ``startup.ipd_ua``, ``startup.vcasc_pd_v``, ``startup.vcasc_novdd_v``.
   * - S4 (second review)
     - The driver's drain supply belonged to no block and no check.
     - serious
     - ``bias`` gives VDRV, a native source follower set by a replica, with no loop.
     - ``vdrv_step`` at every corner.
   * - S5 (second review)
     - After a band change in power-down, the amplifier starts in the old band.
     - serious
     - PD clears every flop of the sequencer and raises MUTE through one gate, without the
       clock; after PD falls the sequencer loads the BAND code that it finds two flops later and
       waits that code's settling time before it releases MUTE.
     - ``ctrl_tb.failures`` (a band change during PD with CLK stopped, PD pulses with CLK
       stopped, against a reference model); ``function_switch`` from PD on the whole circuit.
   * - T1
     - An nfet_01v8 VDRV follower has no headroom at 1.62 V.
     - serious
     - Native nfet_03v3_nvt follower and replica.
     - ``vdrv_step.vdrv_v`` at ss_cold.
   * - T2
     - Band 1's 2f0 lands on the off band-0 stack.
     - serious
     - Port trap at 3.5 GHz; the bank is budgeted for 0.97 of the port swing plus the residual.
     - ``ls_b1.vstress_v``; ``swbank.vstress_v`` (1.48-1.79 V extracted over the corners).
   * - T3
     - ``swbank`` drove the bank without its coil.
     - serious
     - ``swbank`` includes ``omn``, the wells' junctions and ``swdrv``, and drives the drain with
       the power stage's current from ``ls`` (f0 and 2f0 at eight phases).
     - ``swbank`` against ``ls_b1`` at ff_cold, both on the extracted core, driven with that
       run's drain current: in band 1 every bank device's |Vgs|, |Vds| and |Vgd| within 42 mV
       (``swbank`` runs at reltol 1e-5 and fails on an S/D level still moving more than 5 mV).
   * - T4
     - With a sequencer, reference decks measure the muted state.
     - serious
     - Every deck that sets or measures the quiescent point starts the sequencer released (XSPICE
       flip-flops with their initial state, or initial conditions on the transistor flops), runs
       CLK at 32 MHz and fails when MUTE is high where it measures.
     - ``quiescent.mute_v`` (project row ``quiescent_released``); ``startup``, ``ls_b0/1``,
       ``function`` and ``sp_b0/1`` fail on a high MUTE. ``startup`` at tt on a copy whose
       start-up device (``XMS3`` of ``bias``) has its gate at VSS, run by hand with the sequencer
       in: the reference reads the released point, and every 1 us ramp ends 99% below it
       (``final_err_pct`` 99.96, against the limit of 10).
   * - T5
     - Feed-coil drop and band 1 loss over budget.
     - minor
     - The drop enters the load-line derivation; ``ls`` prints it.
     - ``ls_b0/1.feed_drop_v``; ``omn_z.loss_db_b1``.
   * - T6
     - The port shorts leave the drain at 33-60 ohm at band 0's 2f0.
     - minor
     - ``omn_z`` prints the drain's 2f0 impedance; HD2 budgeted from runs.
     - ``omn_z``; ``ls_b0/1.hd2_dbc``.
   * - T7
     - PD's release and BAND reach the sequencer unsynchronised.
     - minor
     - Two-flop release and BAND synchroniser, constrained in the flow.
     - ``ctrl_tb`` releases PD and moves BAND at a clock edge; ``ctrl_flow`` constrains BAND, PD
       and RST_N against CLK (``ctrl_flow.setup_slack_ns``, ``hold_slack_ns``).
   * - D1
     - First cut, band 1: the drain saw about 100 ohm at 3.5 GHz through the series coil, and
       the harmonic's peaks cost 1.5 dB of band 1's compression point (``doc/failures.md``).
     - serious
     - The drain tank MIM became a series trap at 3.5 GHz, which still reads as a capacitor at
       both fundamentals. With the wider top device of D2 the drain carries 1.04 pF, as T2
       assumed, and the trap shrank to 0.32 pF with 6.5 nH; it still holds the drain's 2f0
       impedance in band 1 near 19 ohm.
     - ``omn_z.zd_mag_2f0_b1`` (18.5 ohm at tt) and ``ls_b1.p1db_out_dbm``.
   * - D2
     - First whole sign-off run: compression at 14 dBm reached 2.7 dB at ss_hot, and the gain
       fell from the smallest drive at every corner (``doc/failures.md``).
     - serious
     - 2400 um of 5 V top device, VCASC raised so that the mid node sits near 1.1 V (inside
       the 1.85 V device budget at P1dB + 3 dB), interstage damping raised to 250 and 500 ohm,
       and the power stage's quiescent current cut by about 30% to class AB's flat-gain point.
     - ``ls_b0/1.comp_db`` at every corner (at most 0.41 dB), ``ls_b0/1.peak_mid_v``.
   * - D3
     - ff_cold, 3 dB beyond compression: RF ripple on VDD, on the switch gate lines and
       VSSPA bounce took logic devices at VDD to 2.03 V.
     - serious
     - Filtered logic supply (100 ohm, 20 pF), 2 pF on each switch line to VSS, 60 pF at the
       interstage coil's cold end, 80 pF on VDD with half behind 5 ohm.
     - ``ls_b0/1.vstress_v`` at ff_cold (1.990 V).
   * - F1
     - ff_cold, P1dB + 3 dB: devices across the full VDD rail set the 1.8 V stress at 1.990 V, with
       17 mV of ripple and 12 mV of bounce.
     - serious
     - BAND and PD pass 20 kohm and 0.5 pF to VSS at the pins; inside ``bias`` the enable
       inverter, PD buffer and start-up pull-up sit on a filtered rail, PD has its own RC, and the
       VDRV PD switch's gate rides on VDD. ``ls`` prints the RF and rail groups apart, VDD's
       ripple and VSS's and VSSPA's bounce.
     - ``ls_b0/1.vstress_rail_v`` at ff_cold on the extracted core: 1.977 and 1.980 V; project
       rows ``vstress_rail_b0/b1`` hold 1.99 V at every corner. VDD's ripple reads 26.5 mV peak
       to peak at ff_cold in band 1 (42 mV at tt), above the 20 mV budget; the filtered rails
       keep the devices 20 mV from the limit all the same.
   * - F2
     - The 12 seeds' quiescent power spread -18% to +25%, set by the shared reference.
     - serious
     - Reference core sources 96/6 um, outputs from a separate master fed by an NMOS copy,
       larger triode pair and power-stage replica; the bias block takes 2.5 mW at tt.
     - ``pq`` seeds 41.97-48.47 mW, sigma 4.18% (extracted core; 4.2% on the final schematic,
       2.41% right after the F2 change, the growth not traced);
       ``make seed-corners`` records ``ls`` with the extreme seeds at ss_hot and ff_cold
       (``doc/sweeps.md``).
   * - F3
     - Runs outside sign-off did not load the kit's init and read 1.2 dB less S21 in band 1.
     - serious
     - Every run goes through ``deck::ngspice``, which lays the kit's spinit as ``.spiceinit``
       and fails on a log without "Compatibility modes selected: hs a".
     - ``tests/flow/spiceinit.test``; ``make tb BAND=1`` at tt reads 24.969 dB, as ``signoff
       sim`` does; the lead, load-line, crossing and switch figures were run again.
   * - F4
     - The 5 V cascode's peaks were neither budgeted nor printed.
     - serious
     - ``ls`` prints every nfet_g5v0d10v5's Vds, Vgs and Vdg; the README states them against the
       kit's documented ranges.
     - ``ls_b0/1.vstress_5v_vds_v`` (5.15 V worst, ff_cold, band 0, against 11.0 V),
       ``vstress_5v_vgs_v`` (3.91 V against 5.5 V), ``vstress_5v_vdg_v``.
   * - F5
     - VDRV's step missed by 13 mV at ss_hot after two attempts.
     - minor
     - Third attempt: a 1600 um PD switch driven at the full VDD level and 40 pF on the
       follower's gate.
     - ``vdrv_step.vdrv_dev_mv``: 66.7-94.7 mV over the corners; the row is met.
   * - F6
     - Project files named the review's cases by tracker case numbers, not by the review and
       its finding.
     - minor
     - The review's own case names are used.
     - This table and ``signoff/pending``.
   * - F7
     - HD2 in band 0 is -18 dBc against the -30 dBc stretch row.
     - minor
     - None in this round: the branch's coil loss sets the port short, and its C is fixed by
       band 0's match.
     - ``ls_b0.hd2_dbc`` (stretch row, printed).
   * - F8
     - A plain transient from the operating point failed with a DC-blocked port load.
     - serious
     - 10 kohm DC returns from RFIN to VSS and RFOUT to VSSPA: a DC-blocked load had left an
       island with no DC path.
     - ``make op-points`` (``doc/sweeps.md``): four corners, two bands, five loads; every run
       goes through, and 17 of 40 operating points still need ngspice's gmin stepping. The
       cause lies in ``bias`` alone (its Newton iterates leave cascode mid points on junction
       leakage and cycle in the VCASC leg at ff_cold); three resizings did not lower the count
       (``doc/failures.md``), and ``op_plain`` stays in ``signoff/pending``.
   * - G1
     - The switch's well junctions cannot pass LVS and the extraction loses them.
     - serious
     - ``sw``'s p-well and deep n-well are ports; the p-well junction sits in ``imn`` and in the
       ``omn_branch`` wrapper at the drawn wells' area.
     - ``lvs:omn_bank`` passes; ``swbank`` on the extraction. The fold leaves Magic's fixed
       p-well to deep n-well capacitor out, so the card carries that junction once (H3).
   * - G2
     - Magic clamps a MIM side at 30 um.
     - serious
     - Every MIM of ``pwr`` and ``omn_bank`` is units of at most 30 um, in the schematic too.
     - ``lvs:pwr`` and ``lvs:omn_bank`` pass.
   * - G3
     - Command benches would simulate the schematic bank after it is drawn.
     - serious
     - Every command bench lists both drawn cells, and ``deck::check_drawn`` fails a run that
       read a drawn cell elsewhere.
     - ``tests/benches/deck_drawn.test``; the sign-off run's notes.
   * - G4
     - A finger-by-finger extraction would take CI near an hour.
     - serious
     - ``flow/fold.tcl`` folds the fingers into one instance per transistor with its whole W and
       ``nf``, given to signoff by ``extracted``.
     - ``tests/flow/fold.test``; ``function_switch`` at tt takes 454 s on the extraction.
   * - G5
     - F2 first named the replicas.
     - minor
     - F2 names the shared reference.
     - As F2.
   * - H1
     - An input or logic device at the full rail with its gate low still sees VDD against VSS.
     - serious
     - None needed in this round: the logic and switch drivers already run from the filtered
       logic rail, and the bias block's input devices from its own filtered rail.
     - ``ls_b0/1.vstress_rail_v`` at ff_cold, extracted: 1.977 and 1.980 V, rows at 1.99 V.
   * - H2
     - The VDRV PD switch's buffer would sit across the raw rail.
     - serious
     - The buffer is on the bias block's filtered rail.
     - As H1.
   * - H3
     - The drawn bank's p-well junction capacitance is counted twice (card and extraction).
     - minor
     - ``flow/fold.tcl`` leaves out Magic's capacitor between each named p-well and its deep
       n-well (about 95 fF each) and reports it; the kit's card in ``omn_branch`` carries the
       junction with its bias and corners.
     - ``tests/flow/fold.test``; ``make junction-ac``: 212.2 fF inside ``omn_branch`` against
       209.4 fF from the card alone at tt (307.6 fF before), folded extraction.
   * - H4
     - The pin and bias RCs (about 80 ns) make the 20 ns PD pulse of ``startup`` test nothing.
     - minor
     - ``startup`` adds PD pulses of 50 and 80 ns, and prints the range of the bias enable in
       each pulse.
     - ``startup`` at ss_cold: the 50 ns pulse leaves the enable high but disturbs the current
       (t90 0.86 us), the 80 ns pulse turns it off; at ff_cold the 50 ns pulse already turns it
       off. Every pulse ends within 0.01% of the forced point.
   * - H5
     - ``pwr_stress`` runs without ``imn`` and is driven 0.1-0.7 dB short of the amplifier's
       P1dB + 3 dB; 1.845 V at ss_cold is at the 1.85 V budget.
     - minor
     - ``pwr_stress`` now holds the real ``imn`` with its switch and switch driver, so its
       P1dB lands within 0.3 dB of ``ls``'s.
     - ``pwr_stress`` against ``ls_b0`` on the extracted core: M1's peak 1.697 V against
       1.695 V at ss_cold and 1.587 V against 1.583 V at ff_cold.
   * - H6
     - Bias and switch drivers take about 2.9 mW at ff_cold against the 2 mW budget.
     - minor
     - Recorded; it costs about 0.15 points of PAE.
     - ``ls_b0/1.p_vdd_mw`` in the README's DC table.
   * - H7
     - The 50 mV agreements of R7 and T3 fail and nothing bounds them.
     - minor
     - The cascode's comb redrawn twice (D to MID 319 to 189 fF); ``swbank`` driven with the
       extracted core's current at a tolerance that holds its floating levels. T3 now agrees;
       R7 was missed after four layout attempts and is met on the schematic view with the
       extraction's capacitance as estimated wire loads (attempt 5 in ``doc/failures.md``).
     - As R7 and T3.
   * - H8
     - ``imn``'s switch would have no deep-n-well capacitance to the substrate.
     - minor
     - None needed: ``imn`` carries the kit's ps2dn card beside its switch.
     - ``spice/imn.spice``.
   * - J1
     - The first divider of the logic's supply (10 over 160 kohm) stays on in PD and draws 10.6 uA
       at VDD = 1.8 V, over the 10 uA that PD allows before any leakage.
     - serious
     - 20 over 320 kohm: 5.8 uA at 1.98 V, with the same 0.94 ratio.
     - ``startup.ipd_ua`` (project row ``pd_current``), PD held with both supplies up.
   * - J2
     - Start-up is judged in band 0 only. From PD release in band 1 the sequencer needs two sync
       clocks and a 100-clock wait (50 mV criterion) before the bias's own start of up to 2 us:
       about 5.3 us at ss_cold.
     - serious
     - Band 1's wait takes the S/D nodes within 100 mV (75 clocks), since they settle further
       during the bias's start; ``startup`` releases PD in band 1 too, against a band-1 reference.
     - ``startup.t90_us``, worst of both bands; ``make settling``.
   * - J3
     - The switch code changed one clock (31 ns) after MUTE rose, while the output still carried
       half its swing: band 0 to 1 turned the bank off with its S/D at 0 V under the swing.
     - serious
     - The sequencer waits 6 clocks (188 ns) after MUTE before it loads the code; the output is
       below 1% of its level before then. The 60 ns that ``function_switch`` reads at tt comes
       from the XSPICE view, whose rail carries none of the logic's current; on transistors the
       fall takes most of the 6 clocks at the slow corners.
     - ``ctrl_tb`` fails a code change fewer than 6 clocks after MUTE rose; ``function_switch``.
   * - J4
     - The logic's divided rail is 1.52 V at ss without the logic's own load (0.94 of 1.62 V),
       but the logic was timed with the 1.60 V library.
     - minor
     - The flow's slow corner takes the kit's 1.40 V library. The divider also carries the
       logic's clocked current, so at ss the rail falls below 1.40 V, and the slow-corner slack
       is no bound there.
     - ``ctrl_flow.setup_slack_ns`` and ``hold_slack_ns``.
   * - J5
     - Start-up and band-change times are counted in clocks, so a slow CLK lengthens them: in
       band 1 the release comes 83 clocks after PD falls.
     - minor
     - The README states that start-up within 5 us needs CLK of about 28 MHz or more; the
       benches run CLK at 32 MHz.
     - ``startup`` at 32 MHz.
   * - J6
     - PD reaches the switch drivers directly, 10-20 ns before MUTE through the sequencer, so the
       switches change state while the bias is still falling.
     - minor
     - None: PD ends transmission, and the output falls after MUTE as in a band change: in
       60 ns at tt in ``function_switch``'s XSPICE view, more slowly on transistors.
     - ``startup`` PD pulses.
   * - K1
     - CI took 205 CPU minutes (47 minutes on 8 cores, 104 on two, against 120 after which a
       submission does not land): ``startup`` ran 17 clocked runs a corner (5744 s), the model's
       block runs were made three times (1442 s each), and ``function_switch`` took 1060 s.
     - serious
     - ``startup`` clocks only from PD's fall or the reset's release until the mute is released
       (32 cycles in band 0, 90 in band 1) and fails unless MUTE is low at the end of each run;
       its references hold 1 us; its 1 ms ramps take a 1 us step before the later supply's
       minimum. The model bench ramps first, a quarter as long, with each drive window one group
       delay ahead of its output window, and starts the 14 dBm search from the ramp, so it needs
       one CW run a band; the ``bias_replica`` fault rebuilds the tt card alone.
       ``function_switch`` moves the band edge to 2.4 us, ends at 7 us and steps at 17.86 ps
       with KLU and ngspice's usual truncation tolerance. ``.ci/run`` prints its CPU time.
     - Before and after figures of each changed bench at its worst corners in
       ``doc/failures.md`` and ``model/README.md``; the README's time table and CI times.
   * - K2
     - Under a 3:1 load mismatch at 3 dB beyond compression and ff_cold, the off output bank in
       band 1 takes the port's larger swing and its upper switch passes 2.0 V at high-impedance
       phases; band 0 holds 1.79 V.
     - serious
     - Not built yet: an always-on limiter (the ruggedness mode) that senses the stack and the
       drain and lowers the drive.
     - No run covers it yet. The ``vswr`` bench of the ruggedness mode will, with its rows.
   * - K3
     - ``make tb``, the sweeps and the crossings ran ``pwr`` and ``omn_bank`` from their
       schematic without saying so: ``make tb BAND=1`` read S21 24.81 dB at tt where sign-off
       reads 24.23 dB on the extraction.
     - minor
     - Every run outside sign-off takes the drawn cells from their folded extraction, writes its
       header as sign-off does, and says its views on its first line and in each deck; the
       schematic runs only with ``SCHEMATIC=1``, which also carries the extraction's
       capacitance as estimated wire loads. The crossings were rerun on the extraction.
     - ``tests/benches/deck_views.test``; ``make tb`` at tt on f2cd261 (drawn cells extracted)
       reads 22.8004 and 24.2294 dB, equal to ``signoff sim`` of ``sp_b0`` and ``sp_b1`` there;
       ``make crossings`` on 09a6016 in ``doc/sweeps.md`` (0 of 16 bands miss).
   * - K4
     - The review table named a tracker's case in the F6 row.
     - minor
     - F6 names the case itself; no project file uses the tracker's word.
     - This table.
   * - K5
     - ``swbank`` drives the bank with currents typed in from an ``ls`` run of commit 02445dd,
       and nothing notices when the circuit moves away from them.
     - minor
     - ``make swbank-drive`` runs ``ls_b0`` and ``ls_b1`` at the four corners and fails when a
       typed amplitude is more than 5% from ``ls``'s ``idrain`` figure or the 2f0 phase more
       than 18 degrees away.
     - ``tests/flow/swbank_drive.test``; ``make swbank-drive`` on be4afca: worst 4.0% (2f0 at
       ss_cold, band 0) and 2.6 degrees, so the table stands.
   * - K6
     - HD2 in band 0 is -17.8 dBc at ss_hot against the -30 dBc stretch row, with the drain's
       own 2f0 only 3-9 dB below its fundamental.
     - minor
     - Not built yet: a second-harmonic termination at the drain in band 0, for example a
       switched branch of the drain tank.
     - No run covers it yet; ``ls_b0.hd2_dbc`` (stretch row ``hd2_b0``) will show it.
