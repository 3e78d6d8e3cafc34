==========================================
Deep n-well diodes stall static runs, note
==========================================

1 Failure
=========

Every transient that started from an operating point with the LO at rest
(wellbias with no LO and with the LO start delayed, a bench of the quad and
bulk drivers alone) stopped near 1 to 4 ns with "Timestep too small". The
node named in the message changed from run to run (vlg1, vdd, ven, the
clock source), always a branch that carries almost no current. A supply
ramp run with uic finished but showed well steps of 100 mV at every
breakpoint of the clock source.

2 Cause
=======

The kit's parasitic diodes scale their series resistance down with area.
For 320 um2 of deep n-well to substrate it comes to a few picoohms, and
with the diode's cathode on the ideal bench supply the Newton iteration
could not settle the currents around it. Removing the ps2dn diodes, and
only them, let the same run finish.

3 Fix
=====

Each deep n-well (two in quad, two in ifbuf) ties to vdd through its own
net and an estimated tap resistance of 50 ohm, marked as an estimate in
the schematic. In the drawn core the estimate is gone: ip/wells.sp, written
by layout/core.py, ties each deep n-well to vdd through 79 ohm worked out
from the drawn n-tap ring (doc/notes/core_layout.rst), and the start-up
bench starts the extracted core from rest. The followers' deep n-wells in
ifbuf, which is not drawn, keep their 50 ohm estimates. The static
run of the whole mixer at tt then finished 30 ns without error.
