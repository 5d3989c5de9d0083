Stebra design review
====================

The plan was reviewed three times before any circuit existed, and once more while the first cut
was built. Every finding below changed the plan or the circuit. The last column names the test or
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
     - A ``swbank`` bench on the real network carries the drawn bank's row.
     - Waits for the drawn bank (``core`` and ``fault_switch`` in ``signoff/pending``).
   * - R7
     - ``vstress`` measured to ground gives false fails and silent partial figures.
     - serious
     - The device list comes from the netlist that runs; per-device differences; an empty list
       or a missing node fails.
     - ``tests/measure/stress.test``; ``ls_b0/1.vstress_v`` reads 92 devices at every corner. The
       extraction comparison waits for the drawn core.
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
     - The settling time is measured and printed.
     - ``function_switch.settle_ns``; the mute length waits for the sequencer.
   * - M3
     - The coil's Q between the bands was misquoted.
     - minor
     - The coil model gives Q 10.0 at 915 and 1750 MHz, 10.5 at 1.27 GHz, 6.7 at 3.5 GHz.
     - ``spice/coil.spice``.
   * - M4
     - ``pq`` must run on the extraction once the core is drawn.
     - minor
     - Its figure will say so.
     - Waits for the drawn core.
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
     - PD will force the sequencer's muted state; the mute is released only once the present
       BAND code is loaded.
     - The first cut decodes BAND with no state, so it cannot start in an old band. The
       ``ctrl_tb`` sequence waits for the sequencer.
   * - T1
     - An nfet_01v8 VDRV follower has no headroom at 1.62 V.
     - serious
     - Native nfet_03v3_nvt follower and replica.
     - ``vdrv_step.vdrv_v`` at ss_cold.
   * - T2
     - Band 1's 2f0 lands on the off band-0 stack.
     - serious
     - Port trap at 3.5 GHz; the bank is budgeted for 0.97 of the port swing plus the residual.
     - ``ls_b1.vstress_v``; ``swbank`` waits for the drawn bank.
   * - T3
     - ``swbank`` drove the bank without its coil.
     - serious
     - ``swbank`` includes ``omn`` and drives the drain.
     - Waits for the drawn bank.
   * - T4
     - With a sequencer, reference decks measure the muted state.
     - serious
     - Decks force the released state and run CLK.
     - Waits for the sequencer.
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
     - Waits for the sequencer.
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
