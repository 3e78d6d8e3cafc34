===============================================
Reference diode with a filter in its loop, note
===============================================

1 Failure
=========

The first transconductor fed the gate of the reference device through a
res_high_po of about 12 kohm with 0.8 pF on vbn, as a noise filter. With
the bench's ideal current source on the drain, the drain node is an
integrator and the filter a second pole: a hand calculation puts the loop's
unity-gain crossing near 140 MHz with about 3 degrees of phase margin. This
was found by analysis, not in a run; the runs of that version did not
resolve the bias nodes finely enough to show ringing.

2 Cause
=======

A resistor between the drain and the gate of a diode-connected device turns
a one-pole bias node into a two-pole loop.

3 Fix
=====

The drain ties to the gate through an estimated 1 ohm of strap, and vbn
keeps its 0.8 pF MIM for decoupling, so the node has one pole. Tail noise
is common to both halves of the pair, so the filter bought little.
