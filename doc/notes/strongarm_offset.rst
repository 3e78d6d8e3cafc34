======================================
Comparator offset from the latch, note
======================================

1 Failure
=========

With the cross-coupled devices of the StrongARM at L = 0.15 um, a 10-sample
mismatch run at tt gave an input offset sigma of 1.9 mV, against the 1 dB
(3 sigma) that the self-test window gives the comparator.

2 Cause
=======

At the latch's short length its threshold mismatch, not the input pair's,
set the offset.

3 Fix
=====

The latch devices are L = 1 um, and the input pair is 80 um by 1 um for
about 0.6 mV of sigma. The next mismatch run of the self-test will show the
offset that remains.
