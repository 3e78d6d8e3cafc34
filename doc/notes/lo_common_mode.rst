=============================================
LO common mode above the planned window, note
=============================================

1 Failure
=========

The plan put the LO common mode at 0.94 to 1.0 V. In the start-up bench at
tt, with the LO at rest at 1.25 V, the switches' sources settle at 0.476 V
and the tail at 0.278 V (signoff run of signoff/mixer.toml, schematic, final
values of the run): the switches of 20 um by 0.15 um take 0.77 V of VGS at
0.25 mA each, and the pair keeps 0.2 V from its drains to the tail. At 1.0 V
the sources would sit near 0.23 V, below the tail itself; that figure is a
hand estimate from the same VGS, not a run.

2 Cause
=======

The threshold of nfet_01v8 in the kit is higher than the plan's estimate,
and the plan took the VGS of the switches at a lower current density.

3 Fix
=====

The benches first drove the LO at a 1.25 V common mode (fixture parameter
lo_cm), inside a window of about 60 mV at 1.62 V. The LO is now AC-coupled
to the switch gates through 2.1 pF a side, and the gates rest at vlob from
the replica stack in gm, so the IP accepts a static common mode of 0.3 to
1.3 V at every supply. The rows gain_lo_cm and pwell_forward_lo_cm hold
the gain and the well's forward voltage at both ends (signoff run of
signoff/mixer.toml, extracted core: the same figures at both ends).
