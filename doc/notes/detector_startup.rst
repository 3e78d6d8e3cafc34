============================
Detector slow to start, note
============================

1 Failure
=========

The start-up row of the specification asks every node to settle within
10 mV of its final value within 1000 ns of a 20 ns supply ramp, at every
corner. Before the hold described here, the start-up bench gave 17711 ns at
tt, 21427 ns at ss_cold, 22471 ns at ss_hot and 13733 ns at ff_hot (signoff
run of signoff/mixer.toml, schematic). The mixer path (bias, tail, sources,
wells, loads, IF) settled within 672 ns at every corner; the detector's
coupling nodes, its divider and its filter set the row.

2 Cause
=======

The detector AC-couples the IF through 8.2 pF into 400 kohm and re-biases
it at vbd, about 0.72 vdd, a 3.3 us time constant. The 20k over 50k divider
that set vbd also had to charge both coupling caps, and the averaging
filter (two poles of 0.4 us, whose slow mode is near 1.7 us by hand)
followed them.

Neither time constant can simply be shortened. By hand estimate, an
averaging filter that settles within 1 us leaves about 15 % of the 2 MHz
rectified ripple on det_p, and an AC coupling that settles within 1 us has
its corner at the 1 MHz self-test IF.

3 Fix
=====

Every figure in this section is from the schematic; a trial is a version
of the detector tried while it was sized, run on the same bench.

3.1 Hold pin
------------

The detector has an enable pin, det_en, active high, placed before vdd in
the port lists of the detector and of the mixer. While det_en is low the
detector is held at its resting levels; the self-test sequencer raises it
for a test. Its bias stays on while held, so a release only opens switches.
Every switch is on while det_en is low, so the held state is defined from
the first instant of the ramp.

The switches of the hold are listed in this table; hold is the inverse of
det_en, from a minimum inverter.

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Switch
     - Device
     - Reason
   * - gp and gn to vbd
     - pfet 32/0.15, gate det_en, n-well at vbd
     - an nfet is off at 0.72 vdd; with the n-well at vdd the pfet is all
       but off from 0.8 to 1.05 V at ss_cold, where gp passes while the IF
       settles
   * - dummy on gp and on gn
     - pfet 24/0.15, gate hold, drain and source on the node
     - takes back the release charge, which without it leaves a common-mode
       step of 2.5 mV at tt and 4.5 mV at ff_hot on gp and gn, still 0.6
       and 0.8 mV at the first read (envdet block bench, a trial without
       dummies)
   * - first-pole resistors
     - nfet 4/0.15, gate hold
     - the coupling caps charge from the IF followers, not through 10 kohm
   * - averaging filter resistors
     - nfet 1/0.15 each, gate hold
     - det_p and det_n follow the rectifier and the replica at once

With the switches alone the held detector still took 1.5 us at tt, as the
20k over 50k divider charged both coupling caps while the IF settled
(start-up bench, a trial with the old divider). The divider is now 6.7k
over 16.7k (4.8 kohm), and its 2 pF filter cap is gone. At 0.72 vdd the
coupling switch works near its threshold at ss_cold: in trials of the
start-up bench at ss_cold, a 24 um pfet settled the held detector in
1009 ns with its n-well at vdd and in 867 ns with it at vbd. With the well
at vbd, gp peaks 129 to 133 mV above it at the nominal and the 11 MHz
tones (envdet block bench, four corners), far from a junction's
conduction, and trials with the wells at vdd read within 0.15 mV of it at
ss_hot and ff_hot.

3.2 Start-up
------------

The start-up bench holds det_en low through a 2 us run and prints every
detector node: f1p, f1n, gp, gn, f2p to f3n, vbd, ith, srect, sref, mp, mn,
det_p and det_n. Its figures are given in this table (signoff sim
signoff/mixer.toml startup --corner C, schematic).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Settling (ns)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - startup.settle_ns, the row
     - 634
     - 869
     - 847
     - 496
   * - slowest detector node
     - det_n 634
     - det_n 869
     - det_n 847
     - det_n 496
   * - gp, vbd
     - 595, 593
     - 831, 827
     - 777, 775
     - 458, 458
   * - slowest mixer node (tail)
     - 553
     - 632
     - 672
     - 476

3.3 Release and the self-test wait
----------------------------------

The self-test decks start from the held operating point and raise det_en
at t = 0 with a 2 ns edge, together with the tone and the LO, so the whole
7 us wait of 28 strobe periods runs with the detector released. The strobe
timing is unchanged: first read at 7 us, bulk_en low at 8 us, second read
from 15 us. The envdet block bench compares a detector released at 1 us
with one never held; its figures are in this table (signoff sim
signoff/mixer.toml envdet_block --corner C, schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Release
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - common-mode step on gp, gn (mV)
     - 0.03
     - -0.20
     - 0.01
     - 0.25
   * - error at the first read, no tone (mV)
     - 0.002
     - -0.066
     - -0.002
     - 0.042
   * - error at the first read, nominal tone (mV)
     - 0.002
     - -0.064
     - 0.001
     - 0.041
   * - within 0.1 mV after the release (us)
     - 0.8
     - 4.2
     - 0
     - 0.5

The 7 us wait therefore stands, and the sequencer needs no longer one. In
the 10-sample mismatch run of the self-test at tt the released and the
never-held detector read within 0.006 mV of each other in every sample
(signoff sim signoff/mixer.toml selftest --corner tt --samples 10, with and
without --at det_a=1).

3.4 Self-test figures
---------------------

The self-test decks give these detector differences before each read, with
the nominal tone and the tone 10 dB below (signoff sim signoff/mixer.toml
selftest and selftest_cases --corner C --samples 0, schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Self-test
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - nominal, first read (mV)
     - 20.04
     - 28.69
     - -0.71
     - 2.96
   * - nominal, second read (mV)
     - 21.23
     - 29.98
     - 0.05
     - 3.26
   * - 10 dB below, first read (mV)
     - -9.13
     - -7.84
     - -14.75
     - -10.71
   * - 10 dB below, second read (mV)
     - -8.86
     - -7.20
     - -14.30
     - -10.62
   * - selftest.pass
     - 1
     - 1
     - 0
     - 1
   * - stuck_caught, lost_caught
     - 1, 1
     - 1, 1
     - 1, 0
     - 1, 1

Over 10 mismatch samples at tt every sample passes, the nominal tone at
17.2 to 22.1 mV and the low tone at -11.7 to -7.3 mV (first reads). The
miss at ss_hot is the window's, not the hold's (see the note Self-test
window off centre); the load of section 3.5 moved its first read from
-0.48 to -0.71 mV. These figures predate the window's re-centring, and
section 3.6 gives what changed for the hold.

3.5 Costs
---------

The costs of the hold are listed in this table, each from the run named.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Cost
     - Figure
   * - detector current, held or released
     - 116 uA at tt (101 at ss_cold, 96 at ss_hot, 134 at ff_hot); the
       block's supply power at tt rose from 296 to 389 uW, 52 uA of
       divider current (envdet block bench, before and after)
   * - mixer power, detector released
     - 4.91 mW at tt against 4.82 mW before (power bench)
   * - load of the switches on gp and gn
     - threshold amplitude 91.1 mV against 90.3 mV at tt (+0.8 %), and the
       nominal first read 0.23 to 0.55 mV lower at the four corners
       (envdet block bench and selftest, against the same benches before)
   * - IF load while held
     - true 2 MHz IF gain at tt 7.664 dB with det_en low (signoff sim
       benches/design.toml if2m --corner tt --at det_a=0), against 7.665 dB
       recorded by make if2m before the hold
   * - gain
     - 7.69 dB at tt, unchanged (gain bench)

The dummies carry almost all of that load, and a wider switch needs a
wider dummy: with 48/0.15 and a 36/0.15 dummy ss_cold settled in 853 ns,
and the nominal tone read 0.25 mV lower still at tt (start-up bench and
selftest, trial).

3.6 After the window's re-centring
----------------------------------

The self-test window was re-centred in the detector itself (see the note
Self-test window off centre): the IF filter's second and third sections
are 30 kohm, the first pole has no cap across, the replica sink carries
1.25 times the rectifier's and both sinks are L = 4 um, and ith is
1.5 uA. The hold is unchanged. Its figures after that change are given in
this table (start-up bench at ss_cold and envdet block bench at the four
corners, schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Hold, after the re-centring
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - startup.settle_ns, the row
     -
     - 849
     -
     -
   * - error at the first read, nominal tone (mV)
     - 0.004
     - -0.067
     - -0.002
     - 0.041
   * - within 0.1 mV after the release (us)
     - 0.8
     - 4.2
     - 0
     - 0.4
   * - detector current, released (uA)
     - 120
     - 108
     - 99
     - 135

At ss_cold det_n is still the last node to settle, with gp at 815 ns and
vbd at 809 ns; the sections of 30 kohm settle with gp. The detector draws
1 to 7 uA more than in section 3.5: the replica's larger sink, and the
sinks of L = 4 um, whose current moves with the corner more than at 1 um.
