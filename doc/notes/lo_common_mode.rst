=============================================
LO common mode above the planned window, note
=============================================

1 Failure
=========

The plan put the LO common mode at 0.94 to 1.0 V. With the quad's switches
of 20 um by 0.15 um at 0.25 mA each, the kit's nfet_01v8 needs about 0.77 V
of VGS at typical, and the transconductor's drains need about 0.3 V above
the tail, which itself needs about 0.3 V. At 1.0 V the switches' sources
would sit near 0.23 V, below what the pair and the tail need.

2 Cause
=======

The threshold of nfet_01v8 in the kit is higher than the plan's estimate,
and the plan took the VGS of the switches at a lower current density.

3 Fix
=====

The benches drive the LO at a 1.25 V common mode (fixture parameter lo_cm).
The bulk driver block bench and the stability bench use the same value. The
LO common-mode window at 1.62 V is to be checked at every corner and
crossing; an AC-coupled LO stays the fallback.
