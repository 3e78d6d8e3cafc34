=====================================
Noise figure at the hot corners, note
=====================================

1 Design
========

The DSB noise figure at a 2 MHz IF is an estimate of the Python model
(model bench), from .noise at 32 frozen LO phases of the whole mixer and
one .noise of the port at 2.44 GHz, with the core extracted from its
drawing. The specification allows at most 14 dB at the worst corner. The
model gives, in the sign-off run recorded in doc/runs/signoff_mixer.txt
(the model bench at each corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - NF (dB)
     - Gain, model (dB)
     - IIP3 (dBm)
   * - tt
     - 13.63
     - 9.18
     - -6.95
   * - ss_cold
     - 11.92
     - 11.23
     - -8.13
   * - ss_hot
     - 16.24
     - 7.90
     - -8.66
   * - ff_hot
     - 16.23
     - 6.18
     - -6.39

2 Failure
=========

The row fails at ss_hot and ff_hot. With the bulk drivers on 1.8 V devices
(16.79 dB at ss_hot, 15.93 dB at ff_hot, one run of the model bench at each
corner) the output noise at ss_hot split as follows: the switches' flicker 54 %, the pair's channel
noise 25 %, the switches' white noise 12 %, the IF buffer and its loads
9 %, and the 50 ohm source 2.1 %. Raising the frozen phases from 32 to 64
moved the figure by 0.02 dB, so the split is not a sampling artefact.

The switches' flicker reaches the IF because a slow error on a switch moves
both of its crossings the same way, which shifts the share of the period in
which it conducts. Its weight grows with the tail current and falls with
the LO slope at the crossing and the switch's gate area. The pair's channel
noise is the kit's thermal noise of the 40/0.25 um devices, about 2.4 times
4kT/gm at ss_hot.

3 Attempts
==========

Four changes were run through the model bench at ss_hot on the schematic
(signoff sim --schematic), against the unchanged schematic, which gives
15.47 dB there. The switch replica of gm was scaled with the switches in
A to C, so that vlob kept its current density.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Switches
     - NF (dB)
     - Gain, model (dB)
     - Flicker share
   * - none
     - 40/0.15 um, 8 fingers
     - 15.47
     - 8.35
     - 0.50
   * - A
     - 80/0.15 um, 16 fingers
     - 15.03
     - 7.97
     - 0.39
   * - B
     - 40/0.30 um, 8 fingers
     - 16.46
     - 6.66
     - 0.46
   * - C
     - 80/0.30 um, 16 fingers
     - 16.15
     - 6.70
     - 0.35
   * - D
     - the core at twice its width
     - 13.64
     - 7.74
     - 0.50

Larger switches cut the flicker, but their gate load and slower crossings
cost gain, which raises every other source referred to the input. None of
A, B and C reaches 14 dB.

Attempt D scaled the core to twice its width at twice the current: pair
80/0.25 um on a 2 mA tail, switches 80/0.15 um, both bulk drivers and
their capacitors doubled and their resistors halved, the loads halved and
the IF filter's capacitors doubled, the wells' junctions doubled. It gave
13.64 dB on the schematic, where the unchanged core gives 15.47 dB and its
extraction 16.79 dB, so about 14.9 dB is to be expected once drawn. Its
IIP3 fell to -13.0 dBm (the quad's own term, -12.1 dBm), against
-9.15 dBm for the unchanged schematic in a run of the same model. None of
the four was kept.

4 Analysis
==========

In the split of section 2 the pair alone puts 12 times the source's noise
at the output at ss_hot,
so the noise figure can reach 14 dB only if everything else stays within
another 13 times, while the switches' flicker alone is 25 times. A higher
voltage gain from the port to the gates would lower every device's share,
but it lowers IIP3 by the same number of decibels. NF less IIP3 is
16.2 + 8.7 = 24.9 dB at ss_hot, against the 24 dB that the two limits
together allow, so no choice of the L-section, which serves every corner,
meets both. Attempt D shows
that scaling the core does not close the gap either: its noise figure
falls by 1.8 dB and its IIP3 by 3.9 dB. Meeting the row
needs a transconductor with less channel noise for its linearity (more
current, or degeneration with a larger gm) and a quad whose flicker is cut
by about 10 dB at the 2 MHz IF, which is a change of the architecture and
of every corner that it closes. The row stays pending with its figures.
