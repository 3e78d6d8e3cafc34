===================================
bagwell-quad design review findings
===================================

1 Scope
=======

These tables keep the faults found in the plan of the mixer before design
work, the cases found in later readings of the plan, the repairs found by
running the first circuit, and the faults found in the changed bias and LO
interface, each with its failing case, severity, fix, and the test or run
that covers it. Sections 2 and 3 give the figures of the first circuit
(schematic) where they explain the finding, and the run that now covers
it. Sections 4 to 6 give the figures of this circuit, from the runs named
in each row: ``signoff run signoff/mixer.toml`` and ``signoff run
signoff/core.toml`` on the extracted core, and ``make crossings``
(recorded in doc/runs/crossings.txt), as they stood when each row was
written. Rows written before the bulk drivers moved to low-threshold
devices keep the figures of that time; the current figure of every row is
in the datasheet's performance table. What no run covers is said in its
row and stands in the pending list.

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
     - bulkgain prints the phase error in the whole mixer (rows
       well_phase_tt, well_phase_ss_cold) and the well swing (row
       well_swing); bulkdrv_block prints them on the quad and drivers
       alone. At tt, 400 mVpp, extracted core: -21.8 degrees and bulk_delta
       1.38 dB.
   * - DR2
     - A DC-coupled self-biased inverter still has gain near 0.8 at the
       10 MHz self-test LO, swings rail to rail and pumps the well up by
       the whole coupled step at each edge.
     - blocks pwell_forward in self-test
     - Every stage AC-coupled, over 40 dB of rejection at 10 MHz.
     - wellbias case 7 (10 MHz LO) prints the driver swing and supply
       current; the last stage swings 0.11 to 1.9 mVpp over the four
       corners and no well is forward-biased (extracted core).
   * - DR3
     - A driver resting at a rail lifts the wells by the coupled step when
       the LO starts with bulk_en high, and a class-A stage cannot idle at
       100 uA.
     - blocks pwell_forward at LO start
     - Each stage rests at its trip point; the last stage is parked high
       only while en is low.
     - wellbias cases 3 (LO start 20 ns late, bulk_en high) and 6 (no LO)
       print forward voltage and supply current: 0.121 V and 2.96 mA,
       none and 2.81 mA at tt (extracted core).
   * - DR4
     - Coupled swing, source dip and RF current add up; at ff and 1.98 V
       with high passives the peak reaches 0.32 to 0.37 V.
     - blocks pwell_forward
     - Half swing near 0.15 V at tt, set by xcout against the well net's own
       capacitance, RF at -20 dBm in the bench.
     - wellbias cases 1 and 2 (400 and 600 mVpp with RF at -20 dBm at the
       LO frequency) at every corner: at most 0.153 V (ff_hot, 600 mVpp,
       extracted core), every mode included; the crossings in
       doc/runs/crossings.txt. A well pull-down holds the well DC under
       the sources against the junction's pumping at ff, 1.98 V, -40 C
       (doc/notes/bulkdrv_corners.rst).
   * - DR5
     - With a fixed reference the pair's gm/ID rises to about 15 at -40 C,
       and its intercept at the port falls near -9.8 dBm at ss_cold.
     - blocks iip3
     - Pair at gm/ID near 10 at 27 C (sizing tables at -40, 27 and 105 C);
       followers in deep n-well with body at source.
     - Row iip3 from the model at the four corners, with the pair's,
       the quad's and the follower's terms printed apart; the worst
       crossing, ff with high passives at -40 C (section 6, B4), is run by
       ``make model-crossings``: -8.66 dBm there.
   * - DR6
     - Soft switches for a large bulk step cost gain at 600 mVpp and leave
       little margin at ff_hot.
     - blocks gain_lo600 at ff_hot
     - Step budgeted at 1.5 dB; follower body at source.
     - gain_lo600: 6.49 dB at ff_hot, 7.76 dB at ss_hot against 9.27 dB
       at tt (extracted core), with bulk_delta 1.38 dB; the hot corners,
       not the bulk step, set the margin (section 4, R2).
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
       each read and the read margin; met everywhere (section 4, R3).
   * - DR8
     - A gate bias resistor that sets the port gain would put the input
       corner near 160 MHz and lose about 23 dB of the 11 MHz tone.
     - blocks selftest
     - The L-section alone sets the port gain; gate bias about 25 kohm,
       coupling 3.2 pF per side.
     - selftest prints the tone amplitude at the gates: 95.4 mV
       differential for 100 mV of differential EMF at tt (extracted core).
   * - DR9
     - Gain windows taken before the wells settle read a partly biased
       switch; frozen-phase noise sees no well drive; the sequencer may
       leave bulk_en low; sink and LO common-mode windows are tight at
       1.62 V.
     - biases gain and the model; headroom
     - Gain windows start at 40 ns, after five well and IF-filter time
       constants; followers in deep n-well. The model holds each frozen
       phase's wells, switch gates and driver inputs at their transient
       levels through 1 H, so that the drivers' noise still reaches the
       wells at the IF; the sequencer hands bulk_en back on done and on
       reset.
     - gain and bulkgain print the well drift between the two halves of
       each window (0.30 mV at tt in gain, at most 0.30 mV over the four
       corners, extracted core, before the low-vt drivers). The LO
       common-mode window is gone with the AC-coupled LO (section 4, R7).
       seqsim checks the hand-back on done and on a reset in mid-test
       (row seq_bench, fault seq_reset_bulk_en); row model_gain holds the
       model with its frozen wells within 1 dB of the transistors.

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
     - Changed by the AC-coupled LO. The LO pins can no longer hold the
       quad to one side, since the coupling blocks a DC skew, so the case
       is now the LO stopped, which leaves the quad balanced and passes no
       converted tone. The detector still low-passes the IF with three
       poles ahead of the rectifier, but lighter than before (section 4,
       R3): on the envdet block bench an 11 MHz tone 3.9 dB above the
       nominal reads 2.4 dB under the threshold at tt and 1.0 dB over it at
       ff_hot (schematic), so a quad held to one side by a fault inside the
       core would no longer be told apart at every corner.
     - selftest_cases, case stuck: the LO stopped, nominal tone; both reads
       must fail (row selftest_lo_stuck), met at the four corners and the
       crossings.
   * - S2
     - The model's IIP3 leaves out the IF follower, whose sink has about
       0.2 V at ss_cold and loses its current on the negative peaks of a
       -30 dBm two-tone IF.
     - blocks iip3 at ss_cold
     - Fixed. Sink room fixed (section 4, R6), and the model's IIP3
       cascades the transconductor's, the running quad's and the loaded
       follower's third-order terms, each from a block sweep at the corner
       being judged; the follower's own term is printed
       (model.iip3_ifbuf_dbm).
     - Row ifbuf_sink_twotone (schematic IF buffer, two -30 dBm tones at
       the ss_cold gain); row iip3 from the model at every corner; ``make
       iip3check`` (doc/runs/iip3_twotone.txt) checks the model against a
       two-tone run of the whole mixer, IM3 slope 2.94: -7.84 and
       -9.19 dBm on the transistors at tt and ss_cold against -6.95 and
       -8.13 dBm from the model, 1.05 dB apart at most.
   * - S3
     - The sequencer has no input that says the tester's LO and tone are
       present, so it can strobe before they arrive.
     - blocks selftest in production
     - Fixed. selftest_seq takes the tester's stable input through a
       two-flop synchroniser and raises det_en, and starts its 28 periods
       of settling, only after it; a stable that never comes ends the test
       as failed after 200 periods, and a stable that drops fails it.
     - seqsim (row seq_bench): the behavioural tester answers late in
       every case, up to several microseconds after lo_req, and never in
       one; 0 failed checks. The self-test decks answer 0.85 us into each
       case.
   * - S4
     - The sequencer never runs with the transistor detector, and the plan
       gives no clock or wait, so a held level can carry one read into the
       next.
     - blocks selftest
     - Fixed. The detector averages rather than holds (two poles of
       0.4 us), and selftest_seq itself now drives det_en, bulk_en and
       cmp_clk in the self-test transients at every corner, in Icarus
       through ngspice's d_cosim: a 4 MHz clock, 28 periods of settling
       after det_en and again after bulk_en falls, four strobes a read.
     - selftest and selftest_cases at the four corners and in the
       mismatch run, driven by the sequencer; case lost (the tone stops at
       the bulk_en edge, row selftest_lost_tone) fails its second read at
       every corner, and the sequencer's own pass_on and pass_off are
       printed beside the decks' reads.

4 Repairs found by running the first circuit
============================================

The nine repairs found by running the first circuit and reading its
netlists, and one found later on the drawn core (R10), are listed in this
table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Id
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - R1
     - The pair ran in triode at the hot corners (VDS 0.134 V against
       VDSAT 0.182 V at ss_hot): the switch sources followed the fixed
       1.25 V LO common mode, the tail followed an independent replica.
     - blocks gain_lo600 at the hot corners
     - Fixed. The LO is AC-coupled to the switch gates, which rest at
       vlob; one replica stack in gm sets both vlob (a switch replica over
       a headroom resistor) and the pair's gate bias vg (a pair replica),
       over a common triode bottom whose drop rises with temperature like
       the tail's VDSAT.
     - Row headroom (project's own): least VDS - VDSAT of the pair and the
       tail over ten LO periods at 400 and 600 mVpp, at least 50 mV at
       every corner; least 80.4 mV over the four corners (ss_cold), extracted core; the
       crossings in doc/runs/crossings.txt.
   * - R2
     - gain_lo600 was 4.50 dB at ss_hot and 3.39 dB at ff_hot; the aim is
       6 dB at every corner and crossing.
     - blocks gain_lo600
     - Fixed at the four corners, short of the aim at one crossing. Budget
       at ff_hot against the first circuit: saturated pair (+1.3 dB),
       pair of 40/0.25 um, whose lower gds takes less of the signal current
       from the switches (+1.4 dB), switches of 40 um (+0.6 dB).
     - Rows gain_lo600 and function_tt: 9.27, 11.16, 7.76 and 6.49 dB
       at tt, ss_cold, ss_hot and ff_hot, extracted core. At the
       crossings (make crossings) the least is 5.27 dB at ff devices, low
       passives, 1.62 V, 105 C, and 6.09 dB at ss devices, low passives,
       1.62 V, 105 C: the specification's 5 dB holds, the 6 dB aim is
       missed at the first, where the switching is softest (hot) with the
       least load drop (low passives) and the supply lowers the switching
       efficiency by about 0.9 dB against 1.98 V (quad output current
       against pair current, schematic). Listed in the pending list.
   * - R3
     - The self-test window was off centre: the nominal tone read -0.5 mV
       at ss_hot.
     - blocks selftest
     - Fixed. Nominal tone 50 mV EMF a half (-16.0 dBm), ith 1.5 uA, a
       replica sink at 1.25 times the rectifier's density, lighter
       detector filter. doc/notes/selftest_ss_hot.rst has the budget.
     - Rows selftest, selftest_mismatch, selftest_margin (project's own,
       at least 3.1 mV, three sigma of the detector and comparator
       offsets), selftest_lo_stuck, selftest_lost_tone; all met at the four corners, least margin 5.36 mV (ff_hot), 10 of
       10 mismatch samples at tt, extracted core.
   * - R4
     - Stability was 58.96 degrees at ss_hot by voltage injection alone,
       which overstates the margin where the inverter's output impedance
       is not small against the feedback side.
     - blocks stability
     - Fixed. The stability bench breaks each stage at the inverter end of
       its feedback resistor in a copy of the netlist at run time and
       combines voltage and current injection (Middlebrook), so the drawn
       cell keeps no probe and the method is the same on the schematic and
       the extracted core. On the first circuit it gave 54.6 degrees at
       ss_hot. Stage 1's second pole was stage 2's coupling cap, held near
       a virtual ground by stage 2's own loop; stage 1 became the stronger,
       lower-resistance stage (doc/notes/stability_ss_hot.rst).
     - Row stability; tests/test_loopgain.py checks the combination
       against a known return ratio; least 67.5 degrees (ss_hot), extracted core.
   * - R5
     - Start-up took 13.7 to 22.5 us, set by the detector's coupling.
     - blocks startup
     - Fixed. det_en low holds the detector's coupling, re-bias and filter
       nodes at their resting levels; the divider is three times stiffer.
     - Row startup, with every detector node and the switch-gate bias
       nodes printed; 502 to 857 ns over the four corners, the extracted core starting
       from rest.
   * - R6
     - The IF follower's sink kept 0.19 V at ss_cold at a small signal,
       near 0.17 V with two -30 dBm tones, and a gain rise would take it
       under 0.15 V.
     - blocks iip3 at ss_cold
     - Fixed apart from the gain. Followers of 240/0.15 um at about
       0.15 mA have 0.09 V less VGS at ss_cold. IF common mode 0.305 V
       (ss_cold) to 0.957 V (ff_hot), ifbuf block bench, schematic.
     - Row ifbuf_sink_twotone (project's own, ss_cold); 0.193 V at ss_cold.
   * - R7
     - The LO common mode was one value, 1.25 V, inside a window of about
       60 mV at 1.62 V.
     - blocks gain and pwell_forward at an LO level
     - Fixed. The LO is AC-coupled, so the IP accepts a static common mode
       of 0.3 to 1.3 V at every supply (case B1 bounds how fast it may
       move).
     - Rows gain_lo_cm (ss_hot, ff_hot) and pwell_forward_lo_cm (ff_hot,
       ss_cold) at lo_cm 0.3 and 1.3 V; least gain 6.49 dB (ff_hot), greatest forward voltage 0.153 V
       (ff_hot), the same at both ends, extracted core.
   * - R8
     - On a fresh machine the test command ran the system Python, which has
       no pytest.
     - blocks CI
     - Fixed. The Makefile builds a venv under build/ from
       requirements.txt before any target that needs Python; .ci/run calls
       make test with nothing installed beforehand.
     - .ci/run on a clean clone with an empty HOME.
   * - R9
     - A change of the bias scheme or the LO interface changes the
       architecture.
     - process
     - Done. The changed plan went to a fresh reading with the
       specification only; its findings are section 6.
     - Section 6.
   * - R10
     - Bias start-up bled d_p, d_n to vdd before the pair conducted; the
       lagging wells reached 0.31 to 0.36 V forward.
     - blocks pwell_forward
     - Fixed: bleed held off until the pair's gates conduct; LO gate
       resistors 22 kohm.
     - pwell_forward_powerup; make powerup.

5 Cases of the review of those findings
=======================================

The five cases of the review of the first circuit's findings are listed in
this table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - A1
     - An averaging filter fast enough to settle in 1 us leaves 15 % of
       2 MHz ripple; an AC coupling that settles in 1 us has its corner at
       the IF.
     - blocks startup or selftest
     - Fixed as R5: the detector is held at rest by det_en and released
       by the self-test; the released detector is within 0.1 mV of one
       never held at the first read, so the 7 us wait stands.
     - startup; envdet_block (release_err_nom_mv at every corner).
   * - A2
     - With a fixed iref the load and the pair's gm/ID spread 4.1 dB from
       ss_cold to ff_hot, so no spread budget can hold.
     - blocks the gain budget
     - Already handled: no spread target; at least 6 dB aimed at every
       corner, and the self-test window budgeted on the 10 MHz gain
       against the threshold resistor (R3).
     - gain at every corner and crossing; selftest_margin.
   * - A3
     - ss devices with low passives at 1.62 V and 105 C keep ss_hot's
       triode pair and lose the load's drop; the two-tone sink trough
       limits a uniform gain rise.
     - blocks gain at a crossing; iip3
     - Fixed for the triode pair (R1) and for the follower room (R6).
     - make crossings (gain at ss_lowrc_hot); ifbuf_sink_twotone.
   * - A4
     - A pair bias that tracks an average of the switch sources keeps only
       1 to 13 mV at the LO crossings.
     - blocks gain at 400 mVpp
     - Fixed. vlob comes from a switch replica at the crossing's density,
       not from an average, and the margin is judged over the whole LO
       cycle.
     - headroom at both LO levels.
   * - A5
     - Without the estimated 50 ohm taps the kit's deep n-well diode, with
       picoohms of series resistance, lands across the supply and stalls
       every transient that starts at rest.
     - blocks every extracted row
     - Fixed. Magic extracts neither well junction here, so ip/wells.sp,
       written by layout/core.py from the drawn areas, puts both junctions
       of each deep n-well beside the core with the tie to vdd that the
       drawn n-tap ring gives (79 ohm from the kit's sheet resistances).
     - startup on the extracted core from rest; core.toml's rebuilt check
       keeps ip/wells.sp equal to the drawing.

6 Review of the changed bias and LO interface
=============================================

The changed plan (AC-coupled LO, replica bias of the pair and the switch
gates, detector enable, wider followers) was read against the
specification alone, by hand and with single-device runs of the kit. Its
findings are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Id
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - B1
     - A step of the LO's common mode reaches the switch gates almost
       whole (0.96 of it) and decays in about 0.1 us: starting an LO at
       1.3 V would lift the gates above vdd, stopping it would turn every
       switch off and forward-bias the wells.
     - blocks pwell_forward when the LO's common mode moves
     - Stated as a condition: the LO's common mode is static (present from
       power-up, slew at most 0.3 V/us); the LO starts and stops by its
       amplitude. The benches drive it so.
     - wellbias cases LO start and no LO; pwell_forward_lo_cm.
   * - B2
     - No DC block between the L-section and the pair's gates.
     - would void the bias
     - Wrong for the circuit: gm carries 3.2 pF MIMs in series with each
       gate; the plan that was read left them out.
     - gain (gate bias printed as gate amplitude).
   * - B3
     - The LO gates settle more slowly than the plan said (132 ns at
       ss_hot with 45 kohm).
     - blocks startup at ss_hot
     - Fixed: 34 kohm bias resistors.
     - startup prints lg_p and lg_n.
   * - B4
     - ss_cold is not the worst corner for IIP3: the pair alone gives
       -8.6 dBm at ff with high passives, 1.98 V, -40 C.
     - risks iip3
     - Judged: the model runs at that crossing in ``make
       model-crossings`` and gives -8.66 dBm there, the least of the
       crossings (row limit -10 dBm).
     - doc/runs/model_crossings.txt.
   * - B5
     - Wider followers at a lower current cost about 0.1 dB of gain at the
       weakest crossing.
     - risks gain at a crossing
     - Accepted: the follower room at ss_cold was the aim; the gain at that
       crossing is in section 4 (R2).
     - make crossings.
   * - B6
     - The pmos feeding vlob left triode at 1.62 V (80 uA at ss_hot), so
       the pair's margin followed vdd; the headroom resistor is 3 kohm,
       not 2.
     - risks headroom at 1.62 V
     - Fixed: pmos mirror of 160/1 um per branch; the resistor was set
       from runs (now 0.35 x 1.5 um).
     - headroom at the 1.62 V corners and crossings.
   * - B7
     - A single 160 um nfet_01v8 has no model bin.
     - blocks the IF buffer deck
     - Fixed: the followers are 240 um in 24 fingers of 10 um.
     - ifbuf_twotone runs at every corner.

7 Review of the noise change
============================

The plan's change for the noise figure (switches' current apart from the
pair's) was read against the specification and the landed netlists, and
ten cases were found. Their state in this design is listed in this table;
the figures are from the signoff run of signoff/mixer.toml recorded in
doc/runs/signoff_mixer.txt (core extracted) unless the row names another
run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Id
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - C1
     - A pfet bleeder carrying much of a side's current adds channel noise
       at LO+-IF that converts as the pair's does.
     - NF
     - Handled: bleeders 64/0.5 um near gm/ID 4, a class of the model's
       noise budget: 0.044 of the output noise at ss_hot, a quarter of the
       pair's part (Noise figure at the hot corners, note, section 2).
     - model, noise split at every corner.
   * - C2
     - RF current divides between the switches and the capacitance at d_p,
       d_n, which does not fall with the bleed.
     - gain and NF at ss_hot
     - Handled, bounded by the drawing: d_p and d_n carry 79 and 77 fF of
       wiring (Drawn core layout, note); the model's share of RF current
       that reaches the outputs is 0.91 at ss_hot (0.94 on the
       schematic), and gain_lo600 holds 6.48 dB there.
     - gain_lo600 and nf_dsb at ss_hot, extracted.
   * - C3
     - The bleeder needs its own saturation room at 1.62 V, and a resistor
       bleed drifts with supply and passives.
     - headroom at the crossings
     - Handled: the bleed is a pfet mirror, not a resistor; the switches
       carry 0.76 to 0.81 mA a side over the four corners (power bench,
       schematic: load current over the load branch). The headroom row
       probes the pair and the tail; the bleeder's own room is not a row.
     - headroom; power bench's branch currents.
   * - C4
     - More gain moves the self-test's 10 MHz read against its fixed
       threshold.
     - selftest margin at a crossing
     - Handled: ith re-centred to 1.65 uA; the margin is 6.50 to 9.97 mV
       at the four corners (limit 3.1 mV held), the ten mismatch
       samples at tt pass (8.5 mV or more), and the margin is 5.62 mV at
       ss with low passives, 1.62 V and -40 C, where the landed core
       missed.
     - selftest, selftest_margin; make crossings.
   * - C5
     - Drivers biased at a set current carry more at ff and 1.98 V and
       couple a larger swing.
     - pwell_forward and power at ff
     - Fixed: the drivers are biased from iref through drvbias (a Widlar
       cell and a replica diode), not from the supply.
     - pwell_forward at every corner and crossing; power.
   * - C6
     - A res_high_po bleed does not track the tail: less bleed at ss_hot,
       more at ff_hot.
     - NF at ss_hot; headroom
     - Fixed: pfet mirror of iref, eight times a diode fed from an iref
       unit; the switches' current moves 6 % over the corners (above); the
       switch replica was rescaled to the quad's density; the self-test
       passes at ss_cold.
     - headroom; selftest; nf_dsb.
   * - C7
     - Drivers at a fixed current lose gm at the hot corner that needs the
       swing.
     - no NF gain from the wells at ss_hot
     - Fixed: the Widlar bias raises the drivers' current with temperature
       (Bulk driver bias over temperature, note); startup and stability
       pass at every corner.
     - well_swing; well_phase rows; startup; stability.
   * - C8
     - The model took the RF split at d_p as linear.
     - IIP3 unseen by the model
     - Fixed: the running quad's third-order term (Python model, note);
       the two-tone runs of the transistors give -7.78 dBm at ss_hot and
       -6.73 dBm at ff_hot, the model -8.41 and -7.20 dBm; tt and ss_cold
       were not rerun on the final drawing.
     - iip3 (model); doc/runs/iip3_twotone.txt.
   * - C9
     - Frozen-phase .noise misses the indirect switch flicker through d_p's
       capacitance.
     - NF optimistic
     - Fixed: the switches' flicker is weighted by the running quad's
       gate-offset transfer (Python model, note); the model's flicker share
       at ss_hot rose from 0.45 on the schematic to 0.51 extracted.
     - nf_dsb; the model's test against the transient transfer.
   * - C10
     - The forward-bias budget's three terms grow with the bleed, the pair
       current and the step-up.
     - pwell_forward at a crossing
     - Handled: the well swing was sized last with RF applied; the
       wellbias bench runs with RF at -20 dBm in every case.
     - pwell_forward at every corner and crossing with RF.

8 Fresh review of the change as built
=====================================

The design departs from the plan's section 10 in two places: the pair is
degenerated (34 ohm of res_high_po a side), which the plan does not name,
and the drivers' bias follows temperature (review case C7) rather than
holding a set current at 1.62 V and -40 C. One fresh reviewer read the
specification, the plan's section 10, cases C1 to C10 and the netlists as
built, without simulating, for faults between the parts. Its seven
findings are listed in this table; its figures were hand estimates, and
the state gives the runs made since.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Id
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - D1
     - The core was not yet redrawn at the new sizes, so every extracted
       row ran on the former drawing, and the schematic's figures lacked
       the extraction's cost (about 1.2 dB of NF at ss_hot by the record).
     - every extracted row; NF; bulk step
     - Fixed: the core redrawn (Drawn core layout, note), DRC clean in
       both decks, LVS matched. The extraction cost 1.19 dB of NF at
       ss_hot, as estimated; the bulk step fell below its limit and the
       well's lag over its limits, which the drivers' coupling and bias
       then restored (Bulk step on the extracted core, note).
     - signoff/core.toml; every extracted row.
   * - D2
     - The bleed mirror's nfet and the bleeders sit at supply-set drain
       voltages, so the bleed fraction would rise with vdd and the
       switches' current fall 10 to 16 % at 1.98 V.
     - IIP3 at 1.98 V
     - Judged small: the switches carry 0.767 mA a side at tt, 0.764 at
       ff_hot (1.98 V), 0.805 and 0.807 at ss_cold and ss_hot (1.62 V)
       (power bench, schematic, load branch over the supply); the model's
       IIP3 at ff_hot is -7.20 dBm and the two-tone run's -6.73 dBm.
     - power bench's branches; iip3 at ff_hot.
   * - D3
     - The enable filter (43 ns) was sized for a faster well; with 0.36 pF
       of coupling the park lift of the well could reach 0.23 to 0.26 V at
       ff with high passives, 1.98 V and -40 C.
     - pwell_forward at that crossing
     - Covered: the wellbias bench toggles bulk_en in its cases with RF
       applied; the peak is 0.192 V at tt, 0.119 V at ff_hot and 0.178 V
       at ff with high passives, 1.98 V and -40 C, under the 0.25 V
       budget.
     - pwell_forward.
   * - D4
     - The planted fault pair_drawn_short patched the old pair; a 0.15 um
       pair behind the degeneration may no longer pull the model's IIP3
       under -10 dBm.
     - the fault check
     - Wrong for this design: the patch, rewritten against the new size
       table (the pair at 80/0.15 um), still pulls the model's IIP3 at
       ss_hot to -11.02 dBm (one run of the model bench on the patched
       copy, extracted), against -7.81 dBm for the same drawing unpatched,
       before the drivers' last change: the pair's gm rises
       from 7.06 to 8.27 mS, and with it the RF current that the
       switches' fixed current must carry.
     - faults of signoff/mixer.toml.
   * - D5
     - The follower's two-tone bench still drove 0.5 mA a side and scaled
       an old gain by the load against a 1.2 kohm copy.
     - ifbuf_sink_twotone
     - Fixed: 0.8 mA a side, a copy of the present load, the tone set from
       the ss_cold gain (9.6 dB) and the port-to-gate gain (6.45 dB) on the
       schematic; vsink_min 0.243 V at ss_cold against 0.15 V.
     - ifbuf_sink_twotone.
   * - D6
     - No power run of the design as built.
     - power
     - Fixed: 9.77 mW at tt on the extracted core (limit 10 mW), with the
       split by branch in the datasheet.
     - power.
   * - D7
     - All four nfet gate resistors of both drivers meet at nb, which
       closes a loop through the first stage that the loop-gain bench does
       not break.
     - stability
     - Open: no bench breaks the loop at nb. The reviewer's estimate of
       its gain is 0.15 to 0.2; nb is held by xcnb and the replica diode.
       Listed in the pending list.
     - none yet.
