==================================
Gain lost at the hot corners, note
==================================

1 Failure
=========

gain_lo600 is missed at two corners: 4.50 dB at ss_hot and 3.39 dB at
ff_hot, against 7.69 dB at tt and 9.21 dB at ss_cold (signoff run of
signoff/mixer.toml, gain bench, schematic). The limit is 5 dB.

2 Cause
=======

Two causes, found by runs of the whole mixer (schematic). First, the pair
ran in triode at the hot corners: its drains, the switch sources, followed
the fixed 1.25 V LO common mode less the switches' VGS, while its sources
followed an independent replica; at ss_hot the pair had VDS 0.134 V against
VDSAT 0.182 V. Second, with the pair saturated, the switching quad still
passed only 0.40 to 0.45 of the pair's 2.44 GHz current to its outputs at
the hot corners, against 2/pi (0.637) for ideal switching: at 105 C the
subthreshold slope softens the commutation of a 600 mVpp LO, and the pair's
gds at L 0.15 um took a tenth of the signal current from the switches at
the crossing (a small-signal run with the LO at rest gave 3.63 mS into the
quad against 4.03 mS of gm at ff_hot).

3 Fix
=====

The LO is AC-coupled to the switch gates, which rest at vlob, set by a
switch replica over a headroom resistor in the same replica stack that
biases the pair's gates, so the pair keeps at least 80 mV over VDSAT over
the whole LO cycle (row headroom). The pair became 40/0.25 um, whose lower
gds gives the switches more of its current, and the switches 40/0.15 um.
gain_lo600 is now 9.27, 11.16, 7.76 and 6.49 dB at tt, ss_cold, ss_hot and
ff_hot (signoff run of signoff/mixer.toml, extracted core). At the
crossings the least was 5.27 dB at ff devices with low passives, 1.62 V,
105 C (make crossings), short of the 6 dB aim.

4 Later attempts at the crossing
================================

Two more attempts were run at that crossing, with the core extracted.

- The bulk drivers moved to low-threshold devices
  (doc/notes/bulkdrv_corners.rst). The gain at the corners rose by 0.04 to
  0.19 dB, but the crossing gave 5.20 dB (make crossings), as the drive
  at 1.62 V and 105 C is already strong.
- The loads 12 % higher (0.35 x 10.46 um for 9.3): 5.64 dB at the
  crossing (signoff sim benches/design.toml gain), but the follower's sink
  at ss_cold fell to 0.115 V under the two-tone IF (ifbuf_twotone), against
  the 0.15 V of the row ifbuf_sink_twotone. Not kept.

The gain at that crossing is set by the load drop, which the follower's
room at ss_cold caps, and by the switching at low supply and high
temperature. The 6 dB aim stays missed by 0.8 dB there; the
specification's 5 dB holds.
