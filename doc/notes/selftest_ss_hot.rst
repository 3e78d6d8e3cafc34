===========================================
Self-test window off centre at ss_hot, note
===========================================

1 Failure
=========

At ss_hot the nominal tone reads -0.5 mV at the detector before the first
strobes and +0.3 mV before the second, so the first read splits (two of
four strobes) and the self-test row fails; the case that stops the tone at
the bulk_en edge fails with it. At tt the same tone reads +20.5 mV, at
ff_hot +3.2 mV and at ss_cold +29.2 mV (signoff run of signoff/mixer.toml,
selftest and selftest_cases decks, schematic).

2 Cause
=======

The converted IF at 10 MHz falls from 305 mV at tt to 225 mV at ss_hot
(differential, both from the same run), while the threshold does not fall
with it. Its ith times rth part rises with the high-resistance corner, and
the follower's n Ut ln 2 part of the replica offset rises with temperature;
the two parts are not yet separated by a run.

3 Fix
=====

Not made yet; the rows stand in the pending list. The window is to be
centred over the corners: the nominal tone level, ith and the replica's
share of the threshold are the three settings, and the gain fix for the hot
corners moves the converted level too.
