===================================
bagwell-quad design review findings
===================================

1 Scope
=======

This table keeps the faults found in the plan of the mixer before design
work, and the cases found in a second reading of the plan, each with its
failing case, severity, fix, and the test or run that covers it. Every
figure here is from the schematic. Figures of the row benches (gain,
bulkgain, wellbias, selftest, selftest_cases, bulkdrv_block) are from one
``signoff run signoff/mixer.toml`` on this commit; the envdet block figure
is from ``signoff sim signoff/mixer.toml envdet_block --corner tt``, and the
ifbuf sink figure from the same command with ifbuf_block at ss_cold.
What no run covers yet is said in its row and stands in the pending list.

2 Findings of the first review
==============================

The nine findings of the plan's review are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Two plain inverters lag the LO by 70 to 130 degrees at 2.44 GHz, so
       the well drive arrives late and the bulk-drive gain step falls to
       0.4 to 1 dB.
     - blocks bulk_delta
     - Each driver stage is AC-coupled with its high-pass corner near
       1.5 GHz, whose lead cancels most of the lag. No pre-stage was
       needed.
     - bulkdrv_block prints the phase error on the quad (rows
       well_phase_tt, well_phase_ss_cold); bulkgain prints it in the whole
       mixer. At tt, 400 mVpp: -18.4 degrees on the block, -18.0 degrees
       in bulkgain, and bulk_delta 1.41 dB.
   * - DR2
     - A DC-coupled self-biased inverter still has gain near 0.8 at the
       10 MHz self-test LO, swings rail to rail and pumps the well up by
       the whole coupled step at each edge.
     - blocks pwell_forward in self-test
     - Every stage AC-coupled, over 40 dB of rejection at 10 MHz.
     - wellbias case 7 (10 MHz LO) prints the driver swing and supply
       current; at tt the last stage swings 0.24 mVpp and the forward
       voltage stays at 0.011 V.
   * - DR3
     - A driver resting at a rail lifts the wells by the coupled step when
       the LO starts with bulk_en high, and a class-A stage cannot idle at
       100 uA.
     - blocks pwell_forward at LO start
     - Each stage rests at its trip point; the last stage is parked high
       only while en is low.
     - wellbias cases 3 (LO start 20 ns late, bulk_en high) and 6 (no LO)
       print forward voltage and supply current: 0.130 V and 2.68 mA,
       0.000 V and 2.58 mA at tt.
   * - DR4
     - Coupled swing, source dip and RF current add up; at ff and 1.98 V
       with high passives the peak reaches 0.32 to 0.37 V.
     - blocks pwell_forward
     - Half swing near 0.15 V at tt, a MIM pad so the coupling is a ratio of
       MIMs, RF at -20 dBm in the bench.
     - wellbias cases 1 and 2 (400 and 600 mVpp with RF at -20 dBm at the
       LO frequency), at every corner: at most 0.167 V (ff_hot, 600 mVpp).
       The worst mode is bulk_en falling with the LO running, 0.243 V at tt
       and ff_hot. The crossings are not run yet.
   * - DR5
     - With a fixed reference the pair's gm/ID rises to about 15 at -40 C,
       and its intercept at the port falls near -9.8 dBm at ss_cold.
     - blocks iip3
     - Pair at gm/ID near 10 at 27 C (sizing tables at -40, 27 and 105 C);
       followers in deep n-well with body at source.
     - The model's IIP3 at ss_cold, not built yet (pending). gain runs at
       ff_hot and the gm/ID tables exist.
   * - DR6
     - Soft switches for a large bulk step cost gain at 600 mVpp and leave
       little margin at ff_hot.
     - blocks gain_lo600 at ff_hot
     - Step budgeted at 1.5 dB; follower body at source.
     - gain at ff_hot in every run of gain_lo600: 3.39 dB at ff_hot and
       4.50 dB at ss_hot against 7.69 dB at tt, so gain_lo600 is open
       (pending) and the hot corners, not the bulk step, set the margin.
   * - DR7
     - Gain spreads over corners and a detector common mode that follows
       the IF DC scales a fixed threshold by up to four times.
     - blocks selftest
     - Self-test LO fixed at 600 mVpp; the threshold is the bench current
       ith through a res_high_po matched to the loads, in the replica
       branch; the detector re-biases the IF so one pfet pair compares at
       one common mode.
     - selftest at every corner and over 10 mismatch samples, printing the
       detector difference, the IF amplitude and the gate amplitude of
       each read. It passes at tt, ss_cold, ff_hot and in all 10 samples,
       and fails at ss_hot, where the nominal tone sits at the threshold
       (pending).
   * - DR8
     - A gate bias resistor that sets the port gain would put the input
       corner near 160 MHz and lose about 23 dB of the 11 MHz tone.
     - blocks selftest
     - The L-section alone sets the port gain; gate bias about 25 kohm,
       coupling 3.2 pF per side.
     - selftest prints the tone amplitude at the gates: 136.6 mV
       differential for 140 mV of differential EMF at tt.
   * - DR9
     - Gain windows taken before the wells settle read a partly biased
       switch; frozen-phase noise sees no well drive; the sequencer may
       leave bulk_en low; sink and LO common-mode windows are tight at
       1.62 V.
     - biases gain and the model; headroom
     - Gain windows start at 40 ns, after five well and IF-filter time
       constants; followers in deep n-well. The model's frozen wells and
       the sequencer's hand-back of bulk_en belong to parts not built yet.
     - gain and bulkgain print the well drift between the two halves of
       each window (0.010 mV at tt in gain, at most 0.023 mV over the four
       corners). The hand-back (seqsim), the
       model's frozen wells (model_gain) and the crossings are pending.

3 Cases of the second reading
=============================

The four cases of the second reading of the plan are listed in this table,
each with how it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - S1
     - With lo_n held low the quad amplifies the 11 MHz tone 3.9 dB above
       the converted level, and a full-wave detector cannot tell 11 MHz
       from 1 MHz, so a dead mixer passes the self-test.
     - blocks selftest
     - Held. The detector low-passes the IF with three poles ahead of the
       rectifier. On the envdet block bench at tt, an 11 MHz tone 3.9 dB
       above the nominal level reads as a 1 MHz tone 13.1 dB below the
       threshold.
     - selftest_cases, case stuck: LO held at its own peak towards lo_p,
       nominal tone; both reads must fail (row selftest_lo_stuck). At tt
       the detector difference is -13.2 mV against +20.5 mV for a good
       part.
   * - S2
     - The model's IIP3 leaves out the IF follower, whose sink has about
       0.2 V at ss_cold and loses its current on the negative peaks of a
       -30 dBm two-tone IF.
     - blocks iip3 at ss_cold
     - Held for the plan; still open. The model is not built; its
       description carries the rule that the loaded ifbuf's third-order
       term comes from a block sweep at each corner, checked by a recorded
       two-tone transistor run at ss_cold.
     - Pending (ifbuf_headroom, model). The ifbuf block bench gives 0.19 V
       of sink headroom at ss_cold at a small signal (IF DC 0.21 V), so a
       two-tone IF of 126 mV peak a side would leave about 0.06 V.
   * - S3
     - The sequencer has no input that says the tester's LO and tone are
       present, so it can strobe before they arrive.
     - blocks selftest in production
     - Held for the plan; not built yet. The sequencer takes a synchronised
       stable input from the tester and starts its settling count only
       after it; its Icarus bench answers late.
     - Pending (sequencer, seq_stable).
   * - S4
     - The sequencer never runs with the transistor detector, and the plan
       gives no clock or wait, so a held level can carry one read into the
       next.
     - blocks selftest
     - Partly handled. The detector averages rather than holds (two poles
       of 0.4 us), and the self-test benches fix the timing that the
       sequencer must give: 4 MHz strobe clock, 28 periods of settling
       before four strobes in each bulk setting.
     - selftest_cases, case lost: the tone stops at the bulk_en edge and
       the second read must fail (row selftest_lost_tone); at tt the
       detector falls from +20.5 mV to -12.9 mV. Driving the transient
       from selftest_seq itself is pending (seq_in_ngspice).
