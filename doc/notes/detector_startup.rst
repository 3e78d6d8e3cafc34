============================
Detector slow to start, note
============================

1 Failure
=========

The start-up row asks every bias to settle within 1000 ns of the supply
ramp. In the start-up bench the mixer path (vbn, the replica, the tail, the
sources, the wells, the loads and the IF) settles within 672 ns at every
corner, but the detector's coupling nodes take 13.7 us (ff_hot) to 22.5 us
(ss_hot), so the row is missed (signoff run, schematic).

2 Cause
=======

The detector AC-couples the IF through 8.2 pF into 400 kohm and re-biases it
near 0.71 vdd, a 3.3 us time constant, because nfet followers on the IF's DC
level of 0.23 to 0.87 V would leave their sinks no headroom. The divider
that sets the re-bias level also charges both coupling caps and settles in
4 to 8 us.

3 Fix
=====

Not made yet; the row stands in the pending list. The planned fix is a
DC-coupled rectifier: pfet followers on the IF level, a replica whose gate
sits ith times rth below the IF common mode through an nfet mirror of ith,
and an nfet-input comparator for the higher detector level. The self-test
benches wait 7 us before the first strobe, which covers the detector's
settling from a tone's start but not from a supply ramp.
