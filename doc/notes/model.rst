=======================================
Model gain and intercept from block runs
=======================================

1 Design
========

The model bench (model/bench.py) runs its block decks at the corner being
judged, on the cells that the sign-off hands over, and prints the model's
gain against the transistors' zero-IF gain at the same corner. The gain is
the fundamental coefficient of the quad's switching function times the
pair's transconductance, the IF transimpedance and the follower's gain.
The error is -0.13 to -0.17 dB at the four corners (one run of the model
bench at each corner, extracted core).

2 Failures
==========

Two failures were met while the model was built, both at tt on the
extracted core.

- The first model gave 10.22 dB against 9.27 dB on the transistors. Its
  switching function came from a slow gate offset, which misses the RF
  current that the switch sources' capacitance takes, and its load was the
  quad frozen on into the loads. A zero-IF transient with the outputs held
  showed a conversion transadmittance within 2 % of the model's, so most
  of the error was in the IF path: the running quad loads its own outputs
  at each crossing, which a frozen-on quad does not.
- The first IIP3 at ss_hot was -9.92 dBm, set by a third-order term of the
  quad fitted over +-0.8 mA of differential current. That span runs one
  side to 0.9 mA, into the switches' triode edge, and the fitted term moved
  by a factor of 1.7 between that span and +-0.2 mA, while the
  transconductor's fit did not move.

3 Fixes
=======

- The switching function's coefficient is scaled by the share of an RF
  current at the pair's drains that reaches the outputs, against that of a
  slow current, from .ac at 64 frozen phases (0.95 to 0.96). The IF
  transimpedance is taken from the running transient, with the held
  outputs moved apart by 20 mV (1044 ohm at tt against 1137 ohm frozen
  on). The error fell to -0.16 dB at tt.
- The quad's sweep spans +-0.2 mA and the follower's +-0.2 V, where the
  fitted terms agree within 0.2 % between half and the whole span at the
  four corners. IIP3 at ss_hot is -8.47 dBm.
