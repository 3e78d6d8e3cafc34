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

The stage nfet is one finger of 7 um, whose bin is sound at every corner
run so far. A comment beside the device in the driver's schematic says why.
