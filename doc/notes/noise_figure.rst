=====================================
Noise figure at the hot corners, note
=====================================

1 Design
========

The DSB noise figure at a 2 MHz IF is an estimate of the Python model
(model bench), from .noise at 32 frozen LO phases of the whole mixer and
one .noise of the port at 2.44 GHz, with the switches' flicker weighted by
the gate-offset transfer of the running quad (Python model, note, case C9).
The specification allows at most 14 dB at every corner; the noise-figure
issue asked for 0.5 dB to spare. The model prints the output noise split by
source class on every run, and the tables below are that print.

The transconductor now carries 3.2 mA, half of it bled from vdd into d_p
and d_n by pfet mirrors of iref, so the switches carry about 0.8 mA a side
where they carried the whole 1.0 mA tail before; the pair is degenerated
and the L-section steps the port up by about 6.2 dB where it gave 4.5 dB
(Bleeding, degeneration and switch size, note). The figures of this design,
core extracted, from the signoff run of signoff/mixer.toml recorded in
doc/runs/signoff_mixer.txt (model bench at each corner), are listed in this
table.

.. list-table::
   :header-rows: 1

   * - Corner
     - NF (dB)
     - Gain, model (dB)
     - IIP3, model (dBm)
     - Port to gates (dB)
     - Flicker corner (kHz)
   * - tt
     - 12.13
     - 7.58
     - -7.37
     - 6.18
     - 3650
   * - ss_cold
     - 11.04
     - 9.04
     - -8.17
     - 6.29
     - 4368
   * - ss_hot
     - 14.22
     - 6.40
     - -8.28
     - 6.25
     - 2931
   * - ff_hot
     - 13.29
     - 5.71
     - -7.12
     - 6.07
     - 2893

The row is met at tt, ss_cold and ff_hot, each with more than the 0.5 dB
aimed to spare (0.71 dB at ff_hot), and missed by 0.22 dB at ss_hot. The
flicker corner (a stretch row of at most 200 kHz) is 2.9 to 4.4 MHz.

2 Budget before and after
=========================

The output noise at ss_hot and ff_hot is split by source in these tables,
as the model prints it: each class's share of the output noise and its
part of the noise factor in units of the 50 ohm source's. Before is the
landed design (pair 40/0.25 um on a 1.0 mA tail, no bleed, switches
40/0.15 um, L-section 2.9 nH and 1.1 pF), after is this design; both with
the present model and the core extracted from its drawing. Before comes
from one run of the model bench at each corner on a copy of the tree at
the landed design with the present model.

The split at ss_hot is listed in this table.

.. list-table::
   :header-rows: 1

   * - Source
     - Share before
     - Factor before
     - Share after
     - Factor after
   * - 50 ohm source
     - 0.020
     - 1.00
     - 0.038
     - 1.00
   * - L-section loss
     - 0.005
     - 0.23
     - 0.012
     - 0.32
   * - pair and degeneration
     - 0.239
     - 12.06
     - 0.174
     - 4.60
   * - bleeders
     - --
     - --
     - 0.044
     - 1.16
   * - switches, flicker
     - 0.558
     - 28.15
     - 0.511
     - 13.50
   * - switches, white
     - 0.095
     - 4.81
     - 0.096
     - 2.53
   * - wells and bulk drivers
     - 0.002
     - 0.09
     - 0.001
     - 0.03
   * - loads and followers
     - 0.081
     - 4.10
     - 0.123
     - 3.26
   * - gate bias, tail, other
     - 0.001
     - 0.03
     - 0.001
     - 0.03
   * - NF (dB)
     - 17.03
     -
     - 14.22
     -

The split at ff_hot is listed in this table.

.. list-table::
   :header-rows: 1

   * - Source
     - Share before
     - Factor before
     - Share after
     - Factor after
   * - 50 ohm source
     - 0.020
     - 1.00
     - 0.047
     - 1.00
   * - L-section loss
     - 0.005
     - 0.23
     - 0.015
     - 0.32
   * - pair and degeneration
     - 0.222
     - 11.05
     - 0.187
     - 3.99
   * - bleeders
     - --
     - --
     - 0.044
     - 0.94
   * - switches, flicker
     - 0.587
     - 29.25
     - 0.495
     - 10.54
   * - switches, white
     - 0.074
     - 3.71
     - 0.075
     - 1.59
   * - wells and bulk drivers
     - 0.002
     - 0.10
     - 0.001
     - 0.02
   * - loads and followers
     - 0.090
     - 4.50
     - 0.136
     - 2.89
   * - gate bias, tail, other
     - 0.000
     - 0.02
     - 0.001
     - 0.02
   * - NF (dB)
     - 16.98
     -
     - 13.29
     -

The switches' flicker fell from 28 to 14 source units at ss_hot: the
switches carry 0.8 mA a side against 0.5, but the step-up is 1.7 dB
higher and the switches are 2.4 times as wide, so each unit of their
offset costs less at the port. The pair's part fell from 12 to 4.6 units:
3.2 times the current, its channel noise read through the degeneration,
and the same step-up. The bleeders add 1.2 units, a quarter of the pair's
part (review case C1 expected a third). The 50 ohm source's own share
doubled, which is the noise factor falling.

The figure that each step of the sizing moved at ss_hot is listed in this
table. Each is one run of the model bench at ss_hot on the schematic of
the copy of the tree kept at that step; between rows the replicas, the
loads and the drivers followed as the note on bleeding, degeneration and
switch size tells. The rows marked earlier model ran before the model took
its running-quad terms (Python model, note, cases C8 and C9). The last
three rows are the drawing, extracted.

.. list-table::
   :header-rows: 1

   * - Change
     - NF (dB)
     - Model
   * - the landed core, schematic
     - 15.12
     - earlier
   * - 0.25 mA of each side's 0.5 mA bled
     - 13.41
     - earlier
   * - tail 2.8 mA, pair and bleed scaled, L-section unchanged
     - 13.39
     - present
   * - tail 3.2 mA, L-section 4.0 nH and 0.75 pF (step-up 6.6 dB)
     - 11.81
     - present
   * - degeneration of 34 ohm a side
     - 12.89
     - present
   * - switches 96/0.15 um, drivers' last nfet a finger wider
     - 13.07
     - present
   * - the same, core drawn and extracted
     - 14.26
     - present
   * - bleed enable, LO gate resistors 22 kohm (well forward bias at power-up, note)
     - 14.27
     - present
   * - RF MIMs with their top plate on the gate
     - 14.22
     - present

The intercept that each step left is in the note on bleeding,
degeneration and switch size: bleeding alone cost 3.8 dB of two-tone IIP3
at tt, the degeneration gave it back. The extraction cost 1.19 dB at
ss_hot: the model's gain fell 0.65 dB (6.40 against 7.05 dB), the port's
step-up 0.22 dB (about 50 fF of each gate's wiring is not to its RF
pin; with the RF MIMs' top plate on the gate, 25 fF of it moved onto the
RF pin and the step-up rose 0.06 dB), and the
switches' flicker share rose from 0.45 to 0.51 with the wiring on d_p and
d_n (79 and 77 fF), which the running-quad transfer carries.

3 Attempts on the remaining gap
===============================

Three changes were run at ss_hot on the schematic against the design with
96 um switches before its drivers' last nfet grew (13.21 dB, IIP3 -6.62 dBm
from the model): one run of the model bench each.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - NF (dB)
     - IIP3, model (dBm)
     - Kept
   * - A
     - switches 128/0.15 um
     - 12.80
     - not run; about 3 dB lower at the cold corners
     - no: the bulk step at tt fell to 0.82 dB against the specification's
       1.0 dB (bulkgain)
   * - B
     - L-section 4.4 nH and 0.6 pF (step-up 6.80 dB)
     - 12.80
     - -8.00
     - no
   * - C
     - L-section 4.8 nH and 0.55 pF (step-up 7.21 dB)
     - 12.42
     - -10.02
     - no: misses IIP3

Each takes 0.4 to 0.8 dB off the schematic's figure, about what the
extraction adds. B and C trade the intercept at three to four times the
decibels that they take off the noise figure, against the 1 dB to spare
that the intercept needs on the model and on the transistors at ss_hot.

4 Analysis
==========

At ss_hot the noise factor is 26.4, of which 13.5 is the switches'
flicker. Meeting 14 dB needs 25.1, and 13.5 dB needs 22.4: 1.3 and 4.0
units off. A higher step-up scales down every part but the source's and
the L-section's: 0.8 dB more would reach 13.5 dB, and attempts B and C
show that it costs the intercept more than the model keeps above
-10 dBm at ss_hot (-8.28 dBm there; the transistors' two-tone run gave
-7.78 dBm before the bleed enable). Halving the switches' flicker would reach
13.0 dB; the flicker goes as the square of the switches' current over
their gate area, so it needs the switches at 0.57 mA a side (bleed 0.65,
which the intercept, bounded by the switches' current, does not allow) or
twice their gate area (attempt A's width already costs the bulk step at
tt, and a longer gate slows the crossings). NF less IIP3 at ss_hot is
14.22 + 8.28 = 22.5 dB on the model (22.0 dB with the transistors'
intercept), where it was 26.0 dB before, against
the 24 dB that the two limits allow and the 22.5 dB that their margins
allow; the step-up is not the knob that closes the rest, because it
moves the intercept by more than it moves the noise. The row stays in the pending list at its best figure, 14.22 dB at
ss_hot, with the flicker corner, 2.9 MHz there.
