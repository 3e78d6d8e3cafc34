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

Partly found. At the pair's 25 uA/um the gm/ID tables (``make tables``)
give 9.4 at 27 C and 8.1 at 105 C, which accounts for 1.3 dB of the fall
at a fixed tail current. The rest, about 1.9 dB at ss_hot and 3.0 dB at
ff_hot, is not yet split between the quad's switching at 2.44 GHz and the
loads, whose res_high_po is low at ff_hot.

3 Fix
=====

Not made yet; the row stands in the pending list. The candidates are a
tail current that rises with temperature, larger loads with the headroom
that ss_cold leaves, and larger switches at the cost of LO load.
