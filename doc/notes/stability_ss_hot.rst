==================================
Bulk driver margin at ss_hot, note
==================================

1 Failure
=========

The first stage of each bulk driver has 58.96 degrees of phase margin at
ss_hot, crossing unity at 0.99 GHz, against 62.0 degrees at 1.46 GHz at tt
and at least 70 degrees at the other corners (signoff run of
signoff/mixer.toml, stability bench, schematic). The limit is 60 degrees.

2 Cause
=======

Not yet found. The stage's loop is the inverter with its 8 kohm feedback
resistor and the coupling caps on either side; at 105 C and 1.62 V its
crossing moves down while its phase at the crossing falls.

3 Fix
=====

Not made yet; the row stands in the pending list.
