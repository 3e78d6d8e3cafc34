==================================
Self-test window off centre, note
==================================

1 Failure
=========

The self-test must pass at the nominal tone and fail 10 dB below it, in
both bulk settings, at every corner, crossing and mismatch sample. With a
70 mV EMF tone a half (-13.1 dBm at the port), 1 uA of ith and a replica
at the signal pair's resting density it passed at the four corners, but
its threshold sat 0.9 dB above the low tone at ss_cold and 3.1 dB below
the nominal at ss_hot. An earlier version of the same window failed at
ss_hot outright, the nominal tone's first read splitting at -0.7 mV.

The detector differences before each read and the margins in tone level
are given in this table. The differences come from the self-test deck
(signoff sim signoff/mixer.toml selftest --corner C --samples 0), the
margins from the same transient with the tone stepped from -18 to +2 dB in
2 dB steps, zero crossings interpolated; all on the schematic, before the
fix.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Before the fix
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - nominal, reads 1 and 2 (mV)
     - 32.2, 33.6
     - 44.1, 46.7
     - 8.3, 9.8
     - 15.3, 15.7
   * - 10 dB below, reads 1 and 2 (mV)
     - -6.5, -6.3
     - -3.4, -2.6
     - -12.0, -11.7
     - -8.7, -8.6
   * - IF at 1 MHz, nominal and low (mV, differential)
     - 372, 128
     - 460, 168
     - 295, 115
     - 267, 91
   * - margin, nominal side and low side (dB)
     - 7.05, 2.79
     - 8.81, 0.88
     - 3.09, 6.51
     - 4.45, 5.47

At the crossings the same steps put the threshold 0.45 dB above the low
tone at ff_highrc_cold and 0.91 dB at ss_lowrc_cold, and 1.29 dB below the
nominal at ff_highrc_hot; the low tone read -1.5 mV at ff_highrc_cold.

2 Cause
=======

2.1 Compression
---------------

The nominal tone reaches the transconductor's gates at 135 mV
differential and compresses it: the IF falls 8.2 to 9.3 dB from the
nominal to the low tone instead of 10 dB (table of section 1). Of the
window's 10 dB, 0.7 to 1.8 dB were lost before the detector.

2.2 Threshold against temperature
---------------------------------

The threshold is ith times rth, which follows the load resistor's corner,
plus the offset of the follower rectifier against its replica. At a large
tone one follower carries the whole sink current and the replica pair
shares it, which adds about n Ut ln 2 (23 mV at 27 C) to the threshold,
rising with temperature. The conversion gain at 10 MHz falls with
temperature instead: the IF fell 3.9 dB from ss_cold to ss_hot at the
nominal tone and 3.3 dB at the low tone (table of section 1, both
high-resistance corners). As a 1 MHz
amplitude per side at the detector's input the threshold rose from 98 mV
at ss_cold to 118 mV at ss_hot (envdet block bench, schematic, before the
fix), 1.6 dB the wrong way.

2.3 Threshold against the RC corner
-----------------------------------

The detector's three-pole IF filter (10 kohm with 1.16 pF across, then two
60 kohm sections) lost 1.07 dB at 1 MHz against 300 kHz at tt, 0.66 dB at
ff_hot and 1.79 dB at ss_hot (AC run of the detector alone, schematic). At
high resistance and capacitance the detector therefore saw less of an IF
that the load had made larger, while ith times rth rose with the resistor:
at 105 C the high-RC corners needed no more threshold than the low-RC ones
and got the most. ff_highrc_hot, with the least gain of the
high-resistance corners (206 mV of IF at the nominal tone against 236 mV
at ss_hot after the fix, the same resistors and supply), set the nominal
side at the crossings.

3 Fix
=====

The fix changes the detector and the tone level; the mixer is as it was.
Every figure in this section is from the schematic.

3.1 Threshold
-------------

The replica's followers stay the same devices as the rectifier's, and its
sink now carries 1.25 times the rectifier's current: 13/4 against 10.4/4,
both mirrors of vbn, about 23 and 18 uA at tt. A replica denser than the
resting rectifier sits lower by an offset that grows with temperature,
about 8 mV at -40 C, 10 mV at 27 C and 12 mV at 105 C (DC runs of the
mixer, the four corners), which works against the rectifier's n Ut ln 2
term. ith rises from 1 to 1.5 uA to restore the level. Denser replicas
were tried up to five times the rectifier's density, each with the ith
that centred it: they follow temperature better, but need so much ith
times rth that the resistor corner splits the hot corners, and 1.25 times
gave the least spread over the nine corners and crossings (DC runs of the
replica against the tone steps of the self-test).

The sinks are L = 4 um in place of 4/1 and 5/1. At L = 1 um the two sinks
set most of the detector's offset: 1.44 mV sigma of det_n - det_p at rest
against 0.87 mV at L = 4 um (DC runs at tt, 20 samples each).

3.2 IF filter
-------------

The 1.16 pF across the first pole is removed, leaving 10 kohm into the
coupling caps' bottom plates (a pole near 19 MHz by hand), and the second
and third sections are 30 kohm each, with their 0.2 pF. The filter's loss
is given in this table (envdet block bench, filter_1m_db and
filter_11m_db, against 300 kHz).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - IF filter loss (dB)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 1 MHz, before
     - 1.07
     - 1.59
     - 1.79
     - 0.66
   * - 1 MHz, after
     - 0.26
     - 0.44
     - 0.51
     - 0.10
   * - 11 MHz, before
     - 24.1
     - 27.9
     - 29.2
     - 20.3
   * - 11 MHz, after
     - 12.1
     - 14.2
     - 15.0
     - 9.9

The rows before are from an AC run of the detector alone.

3.3 Tone level and ith
----------------------

The nominal tone is 50 mV EMF a half, -16.0 dBm at the port, and the low
tone 15.8 mV EMF, -26.0 dBm. The gates see 95 to 97 mV differential at the
nominal, and the IF falls 9.05 to 9.66 dB from the nominal to the low tone
at the four corners. ith, the tester's threshold current, is 1.5 uA at
every corner. The level is a round one between two balances: the worst
nominal-side and low-side margins of the four corners would come out
equal 0.5 dB lower (2.7 dB each), and those of the corners and crossings
together 0.2 dB higher (1.6 dB each). With the offset of section 3.5 held
back the two balances lie in the same places.

3.4 Margins at the corners
--------------------------

The self-test deck now prints, for each case, {case}_margin_mv: the least
det_p - det_n over the reads that must pass and of its negative over those
that must fail; margin_mv is the least of nom_margin_mv and low_margin_mv.
With tone_db it moves both tones together, so the nominal read crosses
zero tone_db below 0 dB and the low read tone_db above it. The figures
after the fix are given in this table (signoff sim signoff/mixer.toml
selftest --corner C --samples 0 for the reads; the same with --at
tone_db=-9,-8,...,8 for the margins in dB, zero crossings interpolated
between 1 dB steps).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - After the fix
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - nominal, reads 1 and 2 (mV)
     - 23.9, 25.0
     - 36.5, 39.1
     - 9.3, 10.7
     - 11.7, 12.0
   * - 10 dB below, reads 1 and 2 (mV)
     - -6.4, -6.2
     - -5.8, -5.3
     - -10.1, -9.9
     - -5.4, -5.3
   * - IF at 1 MHz, nominal and low (mV, differential)
     - 278, 92
     - 358, 121
     - 236, 83
     - 199, 65
   * - nom_margin_mv, low_margin_mv
     - 23.9, 6.2
     - 36.5, 5.3
     - 9.3, 9.9
     - 11.7, 5.3
   * - margin, nominal side and low side (dB)
     - 6.12, 3.72
     - 7.47, 2.25
     - 3.17, 6.48
     - 4.63, 5.31
   * - the same, 3.1 mV held back (dB)
     - 4.92, 2.19
     - 6.46, 1.05
     - 2.00, 5.12
     - 2.99, 2.97

The worst corners are now ss_cold on the low side and ss_hot on the
nominal side, 2.25 and 3.17 dB, against 0.88 and 3.09 dB before.

3.5 Offset budget
-----------------

In the 10-sample mismatch run of the self-test at tt every sample passes;
nom_margin_mv spans 21.2 to 24.2 mV and low_margin_mv 5.5 to 8.5 mV, a
sigma of 0.85 mV about the 6.2 mV of the typical run (signoff sim
signoff/mixer.toml selftest --corner tt --samples 10). That spread is the
detector's offset; the comparator's own, about 0.6 mV sigma by hand (see
the note Comparator offset from the latch), acts at the strobes and is not
in det_p - det_n. Together they make 1.04 mV sigma, and 3.1 mV at three
sigma is held back in the last row of the table of section 3.4: every
corner keeps at least 1.05 dB of tone level beyond it, the least at
ss_cold on the low side. The least mV margin at the four corners is
5.3 mV.

3.6 Crossings
-------------

At the crossings the self-test passes and both cases are caught
(signoff sim benches/design.toml selftest selftest_cases --corner
ss_lowrc_hot,ss_lowrc_cold,ff_highrc_hot,ff_highrc_cold,ff_lowrc_hot_lv
--samples 0 -j 2, and the selftest deck with --at tone_db=-7,...,7 for the
margins in dB). The figures are given in this table.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 20 15 15

   * - Crossing
     - nominal reads (mV)
     - low reads (mV)
     - margin, nominal and low side (dB)
     - 3.1 mV held back (dB)
     - LO stopped, reads (mV)
   * - ss_lowrc_hot
     - 11.8, 12.0
     - -4.9, -4.8
     - 4.81, 5.14
     - 3.10, 2.51
     - -7.1, -7.1
   * - ss_lowrc_cold
     - 29.1, 29.4
     - -3.0, -2.9
     - over 7, 1.96
     - 6.50, -0.17
     - -8.5, -8.4
   * - ff_highrc_hot
     - 3.8, 5.2
     - -11.5, -11.3
     - 1.41, over 7
     - 0.25, 6.86
     - -13.8, -13.8
   * - ff_highrc_cold
     - 40.6, 44.1
     - -5.3, -4.6
     - over 7, 1.81
     - 6.89, 0.65
     - -15.1, -14.9
   * - ff_lowrc_hot_lv
     - 8.0, 8.2
     - -5.7, -5.7
     - 3.63, 6.30
     - 1.95, 3.85
     - -7.6, -7.6

The crossings' worst margins rose from 0.45 and 1.29 dB to 1.81 and
1.41 dB, but two of them do not keep the three-sigma offset: ss_lowrc_cold
on the low side (2.9 mV) and ff_highrc_hot on the nominal side (3.8 mV).

3.7 Cases that must fail
------------------------

With the LO AC-coupled to the switch gates, the case that held the LO to
one side by a DC skew no longer steers the quad. The case stuck is now the
LO stopped: both pins at their common mode with no swing, as when the
tester's LO does not arrive. Every switch gate then rests at its bias and
the balanced quad passes no 1 MHz IF; both reads fail at the detector's
resting offset, 11.2 mV at tt, 14.4 at ss_cold, 13.3 at ss_hot and 7.7 at
ff_hot (stuck_margin_mv at least 7.1 mV at every corner and crossing,
selftest_cases deck). The case lost, where the tone stops at the bulk_en
edge, fails its second read by at least 6.9 mV everywhere. The stuck case
was not run with mismatch, where the quad leaks a little of the tone.

3.8 Costs
---------

The costs are listed in this table, each from the run named.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Cost
     - Figure
   * - unconverted 11 MHz tone, 3.9 dB over the nominal converted level
     - margin_11m_db 2.4 dB at tt, 5.3 at ss_cold, 6.7 at ss_hot and
       -1.0 at ff_hot, against 13.2, 13.8, 15.4 and 10.7 before (envdet
       block bench). Such a tone needs a quad held to one side, which the
       AC-coupled LO rules out; the LO stopped is caught (section 3.7).
   * - detector power at tt
     - 396 uW against 389 uW (envdet block bench)
   * - start-up at ss_cold
     - 849 ns against 869 ns, det_n last (signoff sim signoff/mixer.toml
       startup --corner ss_cold)
   * - release at the first read
     - within 0.005 mV of the figures before at the four corners (envdet
       block bench)

The threshold as a 1 MHz amplitude per side at the detector's input is now
72.0 mV at tt, 81.4 at ss_cold, 88.5 at ss_hot and 61.0 at ff_hot (envdet
block bench, threshold_amp_mv), against 91.1, 98.1, 118.4 and 86.0 before.

4 Open
======

The window follows temperature only in part: at the same resistors its
crossing still lies 4.3 dB higher in tone at ss_hot than at ss_cold, so
the four corners keep 2.25 dB and the crossings 1.41 dB. The crossings
ss_lowrc_cold and ff_highrc_hot do not keep the three-sigma offset, and
the mismatch run covers tt only. The gain fix for the hot corners will
move the converted level, and the window is to be re-centred after it by
the same tone_db steps.
