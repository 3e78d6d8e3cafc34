============================================
Bleeding, degeneration and switch size, note
============================================

1 Design
========

The transconductor carries 3.2 mA from 32 reference units. Half of each
side's 1.6 mA is bled from vdd into d_p and d_n by pfet mirrors of iref
(64/0.5 um against an 8/0.5 um diode fed with 100 uA), so the switches
carry 0.8 mA a side. The pair is 80/0.25 um with 34 ohm of res_high_po
degeneration a side, the switches 96/0.15 um, the loads 0.6 kohm. Each
failure below was met while this was sized, on the schematic, in copies of
the tree that changed only the sizes named, with one run of the model bench
(``signoff sim signoff/mixer.toml model``) or the two-tone bench
(``signoff sim benches/design.toml twotone``) at each corner named. The
runs before the model took its running-quad terms used the earlier model,
and are marked so.

2 Failures, causes and fixes
============================

Bleed alone, with the pair unchanged
------------------------------------

Bleeding 0.15 and 0.25 mA of a side's 0.5 mA lowered the noise figure at
ss_hot from 15.12 dB to 14.11 and 13.41 dB (earlier model), but the
two-tone IIP3 at tt fell from -7.77 dBm to -9.69 and -11.53 dBm. With the
pair doubled to 1 mA a side and 0.6 mA bled (the switches at 0.4 mA), the
noise figure was 11.66 dB at ss_hot (earlier model) and the two-tone IIP3
-12.31 dBm at tt and -10.71 dBm at ss_hot.

Cause: a side's switches cannot carry less than nothing, so the RF current
that the quad converts without distortion is bounded by the switches'
current, not the pair's. The voltage range at the gates goes as the
switches' current over the pair's gm, and the switches' flicker at the IF
as the square of the same ratio. Bleeding at a fixed gm moves the two by
the same decibels, which the L-section can only trade back.

Fix: the pair runs more current at a larger overdrive (less gm for each
milliampere, the pair's own IIP3 higher), and the bleed keeps the switches'
current near a fixed fraction of the tail. With the tail at 1.6 mA, a pair
of 24/0.25 um and 0.3 mA bled a side, the two-tone IIP3 rose to -4.45,
-5.85, -5.42 and -3.97 dBm at tt, ss_cold, ss_hot and ff_hot.

The core scaled up, with the pair at a low overdrive
----------------------------------------------------

The landed core at twice its width on a 2 mA tail (switches 80/0.15 um,
loads 0.6 kohm, LO coupling doubled) gave -12.29 dBm of two-tone IIP3 at
ss_hot, and -12.47 dBm with 0.2 mA bled a side.

Cause: the switches leave their saturation edge at each LO peak at ss_hot.
A larger gate swing lifts d_p with the gate at the peaks, and the loads'
drop at high resistance and 1.62 V leaves the switch about 0.2 V. The
model's frozen-on quad term showed it (-11.8 dBm).

Fix: the bleed lowers the loads' drop, the LO coupling grows only as far
as the switches' gate needs, and the pair headroom resistor xrh stays as
short as the pair's margin allows (below).

Tail margin after degeneration
------------------------------

With the degeneration's drop added to the replica, the tail's margin at
ss_cold fell to 38.5 mV against the headroom row's 50 mV (headroom bench).

Cause: the replica's common bottom xmrb is in triode with its gate on vg,
which now rises by the degeneration's 54 mV, so its drop fell and the tail
node with it.

Fix: xmrb narrowed from 6.4 to 5.3 um: 68.5 mV at ss_cold, 79 mV or more
elsewhere.

Switch triode at ss_hot from the headroom resistor
--------------------------------------------------

Lengthening xrh to 3.0 kohm, the whole degeneration drop added to the
switch-gate bias, gave the load side of the intercept -7.05 dBm at ss_hot
(model) and the total -9.49 dBm.

Cause: vlob and d_p rose by 54 mV, taken from the switches' drain room.

Fix: 2.6 kohm, which keeps the pair at 73 mV of margin or more and puts
the load side at -2.8 dBm at ss_hot.

Switch width against the wells
------------------------------

With switches of 128/0.15 um and the split-gate drivers, the bulk step at
tt was 0.82 dB against the specification's 1.0 dB (bulkgain, with the
wells still at the old drawn area, which flatters it). With 64/0.15 um the step was 1.36 dB but the noise
figure at ss_hot was 13.69 dB, and with 96/0.15 um 13.21 dB with a step of
1.06 dB. The 128 um switches also gave about 3 dB less IIP3 at the cold
corners than 64 um.

Cause: the wells' capacitance grows with the switches it holds, and the
drivers' last stage limits the swing it can couple. The cold corners' IIP3
falls with the switches' density at the crossing.

Fix: 96 um switches and a fourth finger in each driver's last nfet (about
0.14 mA more for both drivers): the step is 1.20 dB at tt, and the noise
figure 13.07 dB at ss_hot.

A bleed that rises with temperature
-----------------------------------

A bleed that takes more at the hot corners, where the noise figure is
worst, and less at the cold ones, where the switches' current bounds IIP3,
was tried only as a bias cell: iref into an nfet diode in parallel with a
res_high_po gave 1.06 to 1.24 times the cold current at ss_hot, and the
resistor corner moved it by as much. It was not used.

Pair margin at the low-resistance hot crossings
-----------------------------------------------

The headroom row holds 66.8 mV or more at the four corners on the
extracted core, but at the crossings the pair's margin over the LO cycle
is 39.7 mV at ss with low passives, 1.62 V and 105 C, and 45.8 mV at ff
with low passives, 1.62 V and 105 C, against its 50 mV (``signoff sim
benches/design.toml headroom --corner`` at the five crossings, core
extracted, before the drivers' last change, which leaves the pair's bias
alone). The landed core kept 70.8 mV at the first of them.

Cause: the replica sets the switch-gate bias vlob above the pair's gate
bias by xrh's drop, a fixed mirror current through a res_high_po, so the
drop falls with the resistor corner at low passives, while the
degeneration's drop that the pair's sources sit on falls only with its
own share. At the high-resistance corners the same drop is what the
switches' drain room can spare (the xrh of 3.0 kohm above).

Not fixed: a longer xrh was the one attempt, and it put the switches in
triode at ss_hot. The drop would have to come from a current that scales
as one over the resistor, or from a device whose drop tracks the pair's
saturation voltage. The crossing stays in the pending list with its
figure.
