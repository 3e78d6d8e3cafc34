=====================================
Bulk driver device in a bad bin, note
=====================================

1 Failure
=========

The second stage of the bulk driver was first drawn with an nfet of 6 um in
3 fingers. At tt, and with 2 fingers at ff and 105 C, each finger of that
width fell in a model bin whose mobility parameter u0 goes negative, and
ngspice stopped the run.

2 Cause
=======

The kit's nfet_01v8 is binned by finger width and length; a few bins give
non-physical parameters at some corners.

3 Fix
=====

At L 0.15 um the kit bins nfet_01v8 and pfet_01v8 by finger width with
edges at, among others, 2, 3, 5 and 7 um. Every stage and enable device of
the driver now has fingers of 5 to 7 um, or of 7 um and more, which are
the two bins sound at every corner run so far. The fingers are listed in
this table.

========  ===============================  ============
Instance  Device and size                  Finger
========  ===============================  ============
xmn1      nfet_01v8 15/0.15 um, nf 3       5 um
xmp1      pfet_01v8 25/0.15 um, nf 5       5 um
xmn2      nfet_01v8 20/0.15 um, nf 4       5 um
xmp2      pfet_01v8 40/0.15 um, nf 8       5 um
xmne      nfet_01v8 40/0.15 um, nf 8       5 um
========  ===============================  ============

These are the split-gate drivers' devices (Bulk drivers on the
specification's devices, note); the first sizes, whose failure this note
records, were 10/0.15 and 12/0.15 um nfets in 5 and 6 um fingers.

The park pull-up xmpk is a pfet_01v8 of one 2 um finger, as before. No run
of the driver stopped on a bin at the four corners of the specification
(``signoff sim`` with the stability, wellbias, gain, headroom and
bulkdrv_block benches, and bulkgain at tt) or at the crossings
ff_highrc_hot and ff_highrc_cold (stability and wellbias), all on the
schematic. A comment beside the stage devices in the driver's schematic
says why the fingers stay in these bins.
