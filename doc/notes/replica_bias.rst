==================================================
Replica bias of the pair and the switch gates, note
==================================================

1 Design
========

The LO is AC-coupled to the switch gates through 2.1 pF a side, and each
gate rests at vlob through 34 kohm. One replica stack in gm sets vlob and
the pair's gate bias vg: a pmos mirror of iref feeds 100 uA into a pair
replica (vg) and 100 uA into a switch replica over a headroom resistor
(vlob), and both branches end on a common nfet in triode whose drop rises
with temperature as the tail's VDSAT does. The row headroom holds the
least VDS - VDSAT of the pair and the tail over the LO cycle at 50 mV or
more; it gives at least 80.4 mV at the four corners (signoff run of
signoff/mixer.toml, extracted core) and 70.8 mV at the crossings (make
crossings, extracted core).

2 Failures
==========

Two failures were met while sizing the stack, both in runs of the whole
mixer at the corners and crossings (signoff sim, schematic).

- With a pmos mirror of 40/1 um the vlob branch left saturation at
  1.62 V: the pmos had 0.19 to 0.29 V across it against a VDSAT of 0.22
  to 0.28 V, and gave about 80 uA at ss_hot, so the pair's margin followed
  the supply rather than the headroom resistor.
- With the mirror widened to 160/1 um the branch kept its current, and
  vlob rose by about 0.05 V at ss_hot. The switch sources rose with it,
  and at ss_hot, where the loads are high and the supply low, the load
  nodes sat near 0.91 V while the switch sources peaked near 0.80 V: the
  switches ran short of drain room at the LO peak and gain_lo600 fell from
  7.39 to 6.25 dB, though the pair's margin grew to 156 mV.

3 Fixes
=======

The mirror is 160/1 um in every branch. The stack was then lowered by what
the pair and the tail did not need: the headroom resistor from 0.35 x 2 um
to 0.35 x 1.5 um and the triode bottom from 5/1 to 6.4/1 um. ss_hot went
back to 7.69 dB with the pair's margin at 133 mV, and the least margin over
the four corners and crossings became 74.6 mV (schematic). The stack's
drop is now shared so that neither the pair nor the switches hold the
spare headroom alone.
