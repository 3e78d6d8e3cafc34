=======================
Drawn core layout, note
=======================

1 Floorplan
===========

The core (transconductor, quad and both bulk drivers) is drawn by one
script, layout/core.py, run by ``make layout``, which writes the GDS, the
plot below and the well junctions of ip/wells.sp. The cell measures
144.4 x 127.7 um, 18,429 um2 (the lvs check's core.area_um2), most of it
MIM. Its blocks are placed as in
this table, with x = 0 the quad's axis.

=====================  ==========================================================
Block                  Place and arrangement
=====================  ==========================================================
quad                   two deep n-wells, 14.25 x 8.98 um, 6.4 um apart either side of
                       the axis; each holds its phase's two switches (8 fingers of
                       5/0.15 um) with p-well taps beside and between them, gates
                       strapped in poly and m2
LO MIMs, xrl           32 x 32 um above each well, bottom plate on the LO pin; the
                       30 um vlob resistors run between them
pair                   below the quad, 16 fingers of 5/0.25 um in drain-sharing twos
                       as ABBA ABBA about the axis, a dummy at each end tied to the
                       tail, g_p strapped above and g_n below
tail row               xmref, xmpm and the ten tail units as TTTTT R P TTTTT, 24
                       fingers of 10/1 um, a dummy at each end tied to vss
pmos mirror            xmpd, xmps, xmpl in two rows of ABCCBA ABCCBA about one n-tap
replica, decoupling    below the mirror; the three 0.8 pF MIMs share one vss plate
RF MIMs, xrg           40 x 40 um either side of gm, bottom plate on the gate
bulk drivers           beyond the LO MIMs, mirrored about the axis: nmos and pmos
                       rows meeting on six m2 tracks, the pw MIMs on one plate,
                       xrwa and xrwb running inward to the source buses
=====================  ==========================================================

Supplies reach the blocks by m4 spines beside gm (vdd, vss) and m2 lines to
the wells' rings and the drivers; bulk_en crosses above the LO MIMs in m4.
The sizes stand in a table at the head of the script, one entry a device,
and the bulk drivers are placed from those sizes.

.. image:: ../plots/core_layout.png

2 Wells, junctions and taps
===========================

Each p-well is the hole of its deep n-well's n-well ring, 12.05 x 6.78 um
(81.7 um2, 37.66 um of perimeter); each deep n-well is 14.25 x 8.98 um
(128.0 um2, 46.46 um). The ring carries an n-tap contacted all round and
is tied to vdd by m1 on its two sides. Magic's technology extracts neither
the p-well to deep n-well junction nor, outside a photodiode, the deep
n-well to substrate diode, and the sign-off's LVS refuses either as a
schematic device, so both stay out of the core. The p-wells are ports of
the core (pw_p, pw_n, labelled on the tap metal), and the subcircuit wells
beside it in the mixer holds, for each phase, the p-well junction (the
kit's model less its series resistance), the kit's ps2dn diode and the
tie from the deep n-well to vdd. The script writes the areas into
ip/wells.sp, and the sign-off compares that file with a fresh build.

The tie is 79 ohm a well. Its basis is the kit's Magic technology, 2.2
kohm/sq for the deep n-well and 0.95 kohm/sq for the n-well, typical:
uniform current under the 12.05 x 6.78 um p-well flowing out to the ring
gives 67 ohm at its mean potential, and the 0.75 um from the hole's edge
to the tap's centre line, deep n-well and n-well in parallel along the
ring, adds 12 ohm. At the high sheet (2.58 kohm/sq) it would be about 92
ohm. A real resistance there is what lets a run start at rest (see the
note on deep n-well diodes); the start-up bench runs from rest with it.

3 Extraction
============

Magic's capacitance-only extraction, as the sign-off runs it, holds
1,315 fF of wiring. Most of it lies between the plates of the MIMs and
their own m4 and m3, in parallel with the capacitors: 138 fF between
rf_p and g_p, 90 fF between lo_p and lg_p. The loads that matter are in
this table, per net, from ``signoff extract signoff/core.toml core``.

=========================  ===========  ====================================
Net                        Wiring (fF)  Of which
=========================  ===========  ====================================
g_p, g_n                   180          35 to vss (bottom plate), rest to rf
d_p, d_n                   36, 37       buses and stripes
lg_p (switch gate)         102          90 to lo_p, 4 to vss
pw_p, pw_n                 31           taps, bar and driver plates
bulk driver o1, g1, g2     9.0, 8.3, 9.3
=========================  ===========  ====================================

4 Checks
========

``signoff run signoff/core.toml`` on the drawn core ends SIGNOFF PASS with
the results of this table.

========  ==================================================================
Check     Result
========  ==================================================================
drc       no violation in the kit's KLayout deck nor in Magic's full rules
lvs       Magic and netgen match 67 devices and 12 ports uniquely (64
          after parallel devices are merged and shorted dummies dropped)
pex       capacitance only, 1,315 fF of wiring (core.wiring_fF)
spec      pwell_forward met at all four corners, worst 0.215 V at ff_hot
rebuilt   ip/wells.sp equals the script's fresh copy
faults    pwell_taps_joined (both wells' tap bars drawn to the axis, where
          they meet) turns lvs from a match into a failure
========  ==================================================================

5 Figures on the extracted core
===============================

Every figure of this table is from the extracted core: the first row from
the full run of section 4 (core_wellbias deck), the others from ``signoff
sim signoff/mixer.toml BENCH --corner C`` at the corners named.

======================================  =====  ======  ======  ======  =====
Row (bench)                             tt     ss_cold ss_hot  ff_hot  limit
======================================  =====  ======  ======  ======  =====
pwell_forward, core alone (V)           0.214  0.196   0.178   0.215   0.3
pwell_forward, mixer (wellbias) (V)     0.214                          0.3
stability, worst margin (deg)           61.0   74.7    56.6    73.8    60
startup, all nodes (ns)                 17255          22009           1000
startup, mixer path: tail (ns)          571            722
headroom (mV)                           170.6                          50
gain_lo600 (dB)                         9.16                           5
======================================  =====  ======  ======  ======  =====

The start-up row is still set by the detector's coupling nodes, as on the
schematic; the bulk drivers settle in 20 ns and the wells in 0.43 us at tt.
The gain at tt is 1.47 dB above the schematic's 7.69 dB. The drawn
p-wells are 82 um2 each against the 224 um2 that the schematic assumed,
and the schematic's estimated wire loads are gone; which of these gives
the step is not isolated yet, and the other corners are not run on the
extracted core yet.

6 Design failures met
=====================

6.1 Driver margin lost to track coupling
-----------------------------------------

The first drawing ran the bulk drivers' six m2 tracks 0.6 um apart with o1
between n2 and g2. On the extracted core the first stage's margin fell to
59.1 degrees at tt (62.0 on the schematic; ``signoff sim
signoff/mixer.toml stability --corner tt``). Taking the bulk drivers'
wiring capacitors out of that netlist one net at a time gave back 2.2
degrees for o1, 1.3 for g2 and 0.9 for g1. The tracks now run 1.0 um apart
in the order o2, g2, n2, o1, en, g1, so o1 is beside neither gate; the
margin is 61.0 degrees at tt.

6.2 Probes inside the core
--------------------------

The sign-off renames the nets of an extracted cell from x1/n to x1_n and
rewrites a deck's probes to match, but only where the extracted cell's
instance name starts the path: its pattern needs the instance name with
no letter, digit, underscore or dot before it. The decks reach the core as xdut.xcore,
one level down, so xdut.xcore.xgm.g_p stayed as written and found no net.
The pair's gates, the tail and vg are now nets of the core (ports of gm),
probed as xdut.xcore.g_p; the p-wells are core ports, probed as
xdut.pw_p; the bulk drivers' nets are written from a variable that starts
at the core's instance, set bd_p = xcore.xbd_p., which the sign-off
rewrites to xcore.xbd_p_ on the extracted core. The reference node vbn is
gone: the mirror's drain and gate are one net, the iref pin.
