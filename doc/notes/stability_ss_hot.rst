==================================
Bulk driver margin at ss_hot, note
==================================

1 Failure
=========

After the switches grew to 40/0.15 um and the loops came to be measured by
double injection, the first stage of each bulk driver had the least phase
margin of the four self-biased stages. The margins of the former driver
are listed in this table, from ``signoff sim signoff/mixer.toml stability
--corner NAME``, one corner a run, on the schematic.

=======  ===============  ===============  ==========
Corner   Stage 1          Stage 2          Row
=======  ===============  ===============  ==========
tt       58.76 deg, 1.31  71.37 deg, 1.61  58.76 deg
ss_cold  74.17 deg, 0.29  83.09 deg, 0.38  74.17 deg
ss_hot   55.04 deg, 0.88  73.52 deg, 1.09  55.04 deg
ff_hot   73.48 deg, 1.57  72.71 deg, 2.11  72.71 deg
=======  ===============  ===============  ==========

The second figure of each cell is the unity-gain frequency in GHz. The
specification's limit is 60 degrees at every corner; the design aims at 63
degrees, to leave a few degrees to the extracted core.

2 Cause
=======

The second pole of stage 1 sat at its own crossing, pulled down by the
coupling into stage 2. Stage 1 drives the gate of stage 2 through xcc, and
below its own crossing stage 2's loop holds that gate near a virtual
ground, so o1 carried the whole of xcc as a load to ground, more than its
own drains and wiring.

The evidence is in this table: the stage 1 margin of the former driver
with its coupling as drawn, with xcc lifted off o1, and with xcc tied to
an ideal AC ground in place of stage 2. Each figure comes from the
loop-gain deck that the stability bench writes, with that one change made
in it and run in ngspice-45 on the bench's corner header (schematic).

=====================================  =========  =========
Stage 1 of the former driver           tt         ss_hot
=====================================  =========  =========
as drawn                               58.8 deg   55.0 deg
xcc lifted off o1                      66.6 deg   59.9 deg
xcc to an ideal AC ground              50.4 deg   45.8 deg
=====================================  =========  =========

A fourth-order rational fit of the loop gain that the stability bench
measured on the former stage 1 at tt (a one-off fit, not kept as a bench)
gives a dominant pole at 0.16 GHz (g1: the 8 kohm feedback resistor
against the input cap, the gates and the Miller capacitance) and its
second, real pole at 1.42 GHz. Stage 2's closed-loop poles come in as a
doublet near 2.8 GHz (poles at 1.59 +- 2.30j GHz, zeros at 0.99 +- 1.97j
GHz). With xcc lifted off o1 the doublet goes and the second pole rises to
3.84 GHz. At ss_hot the second pole was at 0.87 GHz, under the 0.88 GHz
crossing. Neither a capacitor across the feedback resistor nor the loop
gain sets the margin: the zero of the 2 fF or so of gate-drain and
resistor capacitance across 8 kohm lies near 10 GHz, and the DC loop gain
(22 dB at tt, 25 dB at ss_hot) only moves the crossing along the same two
poles.

The coupling works both ways. A larger xcout or feedback resistor in
stage 2 slows stage 2's loop and raises stage 1's margin (61.8 degrees at
tt with 150 fF of xcout), but stage 2 then loses its own (62.5 degrees).

3 Fix
=====

Stage 1 is now the stronger and faster of the two, so that o1 has a low
impedance across the band where stage 2 loads it:

- feedback resistor 8 kohm down to 2.5 kohm; it also loads o1, so o1's
  pole rises with it;
- devices 5/10 um up to 10/14 um (nfet/pfet), about 0.23 mA at the trip
  point, so the gain at o1 holds against the 60 fF of xcc;
- input cap 30 fF up to 90 fF, to win back the swing that the lower
  resistor takes from g1.

Stage 2 grew with the well (12/17 um, 3.5 kohm) and the sizes of both
stages were set together against the well drive and the margins at tt and
ss_hot. The fit of the new stage 1 at tt puts its second pole at 2.2 GHz
against a crossing at 1.41 GHz, and at 1.54 GHz against 0.91 GHz at
ss_hot (same fit). The margins of the driver are listed in this table,
from the same command on the new driver (schematic).

=======  ===============  ===============  ==========
Corner   Stage 1          Stage 2          Row
=======  ===============  ===============  ==========
tt       69.17 deg, 1.41  68.17 deg, 1.43  68.17 deg
ss_cold  83.69 deg, 0.26  79.52 deg, 0.38  79.52 deg
ss_hot   67.02 deg, 0.91  66.67 deg, 0.99  66.67 deg
ff_hot   78.59 deg, 1.81  76.68 deg, 1.76  76.68 deg
=======  ===============  ===============  ==========

The crossings of fast devices with high passives, run once with
``signoff sim benches/design.toml stability --corner NAME`` (schematic),
give 76.76 degrees at 1.62 V and 105 C and 78.51 degrees at 1.98 V and
-40 C.
