===================================
Bulk step on the drawn core, note
===================================

1 Failure
=========

With the core redrawn for the bled transconductor, the bulk step
(bulk_delta: gain with the bulk drive on less the drive disabled, 400 mVpp
LO, tt, at least 1.0 dB) fell from 1.240 dB on the schematic, with the
drawn wells' junctions, to 0.909 dB on the extracted core, and the well's
lag behind its LO phase rose from 12.9 to 33.4 degrees at tt (limit 30)
and to 54.7 degrees at ss_cold (limit 45). The well swing at tt fell from
99.6 to 74.4 mV. These are the bulkgain bench at tt (``signoff sim
signoff/mixer.toml bulkgain --corner tt --samples 0``, schematic and
extracted) and the signoff run of signoff/mixer.toml at ss_cold.

2 Cause
=======

The drawing puts wiring on every driver net, summed from the extracted
core (``signoff extract signoff/core.toml core``): 9.5 fF on gn1, 6.8 fF on
gp1, 6.1 fF on gn2, 7.0 fF on gp2, 16.9 fF on o1, 36.4 fF on o2 and 62 fF
on each well. Against the gate coupling MIMs of the schematic (84, 34, 38
and 22 fF) the gate nets lost 10 to 24 % of their drive, and each stage
slowed; the well's own 62 fF, four times the 15 fF pad MIM that had set
the swing, took swing as the pad had, and more lag.

3 Fix
=====

- The pad MIM xcpad is gone: the drawn well net already carries more
  capacitance to the supplies and the quad's nets than the pad gave.
- The first stage's nfet coupling xcn1 grew from 6.32 to 9 um a side
  (0.17 pF), so that its share of the LO holds against gn1's wiring.
- xrn1 fell from 1.46 kohm to about 0.37 kohm (1.41/0.51 um), which moves
  that gate's high-pass corner up and gives the first stage lead.
- The bias mirror of drvbias is 1 to 7 from 1 to 6, for the drivers' gm.

On the extracted core, the bulkgain bench gave 1.157 dB of bulk step at
tt with 18.1 degrees of lag and 83.5 mV of swing, and 41.6 degrees of lag
at ss_cold; the wellbias bench gave 0.119 V of peak forward bias at
ff_hot. The figures of every corner after the fix are in the datasheet's
performance table, from the sign-off run.
