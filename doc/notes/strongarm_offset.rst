======================================
Comparator offset from the latch, note
======================================

1 Failure
=========

With the cross-coupled devices of the StrongARM at L = 0.15 um, a 10-sample
mismatch run of the comparator at tt (schematic, a block run made while the
comparator was sized; its log was not kept) gave an input offset sigma of
1.9 mV, too much for the comparator's 1 dB (3 sigma) share of the self-test
window.

2 Cause
=======

At the latch's short length its threshold mismatch, not the input pair's,
set the offset.

3 Fix
=====

The latch devices are L = 1 um, and the input pair is 80 um by 1 um for
an estimated 0.6 mV of sigma, a hand figure noted beside the devices. The self-test's
10-sample mismatch run at tt (signoff run, schematic) passes in every
sample, with the nominal tone 18.8 to 23.3 mV above the threshold at the
detector and the low tone 6.5 to 10.6 mV below it (first reads); the comparator's own
offset is not printed separately.
