=======================
Drawn core layout, note
=======================

1 Floorplan
===========

The core (transconductor, quad and both bulk drivers) is drawn by one
script, layout/core.py, run by ``make layout``, which writes the GDS, the
plot below and the well junctions of ip/wells.sp. The cell measures
150.2 x 127.4 um, 19,134 um2 (the lvs check's core.area_um2), most of it
MIM. Its blocks are placed as in this table, with x = 0 the quad's axis.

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
                       rows meeting on six m2 tracks; one MIM column outside them
                       (xcout and xcpad on one pw plate, xcc, xcin, xcen); xrpd's
                       four segments under the column; xrwa and xrwb running
                       inward to the source buses
enable filters         each xren a straight 52.71 um run along the top edge, from
                       bulk_en, 13.4 um off the axis, to its ens head above xcen
=====================  ==========================================================

Supplies reach the blocks by m4 spines beside gm (vdd, vss) and m2 lines to
the wells' rings and the drivers; bulk_en runs in m4 above the LO MIMs only
between the two xren heads. The top plates of xcpad and xcen share one m4
line to the driver's substrate tap. The sizes stand in a table at the head
of the script, one entry a device (for xrpd, a segment and their count),
and the bulk drivers are placed from those sizes.

The well pull-down xrpd is 257 um of res_high_po. In one straight run it
would be about twice the core's height, so it is drawn as four straight
segments of 64.25 um side by side under the MIM column, outside the RF
MIM's footprint, joined head to head in m1: pw enters at the innermost and
vss leaves at the outermost, both at the top. ip/bulkdrv.sp writes the same
four segments (xrpd1 to xrpd4), so the extracted netlist and the schematic
carry the same contact heads. The sign-off's LVS joins each string into one
257 um resistor before it compares sizes; a trial schematic 10 um short in
all failed as L=247 against 257 um.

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
1,378 fF of wiring. Most of it lies between the plates of the MIMs and
their own m4 and m3, in parallel with the capacitors: 138 fF between
rf_p and g_p, 90 fF between lo_p and lg_p. The loads that matter are in
this table, per net, from the pex netlist of section 4's run (extracted).

=========================  ===========  ====================================
Net                        Wiring (fF)  Of which
=========================  ===========  ====================================
g_p, g_n                   180, 178     35 and 34 to vss (bottom plate), rest
                                        to rf
d_p, d_n                   36, 37       buses and stripes
lg_p (switch gate)         102          90 to lo_p, 5 to vss
pw_p, pw_n                 34           12 to vdd, 11 to vss, 4 to o2
bulk driver o1             12.0         3.7 to g2 (beside xcc), 1.0 to ens
bulk driver g1             12.8         4.3 to lo (beside xcin), 1.8 to ens
bulk driver g2             12.1         3.7 to o1 (beside xcc)
bulk driver ens            20.5         15.7 to vss, mostly xcen's plate
=========================  ===========  ====================================

4 Checks
========

``signoff run signoff/core.toml`` on the drawn core ends SIGNOFF PASS with
the results of this table.

========  ==================================================================
Check     Result
========  ==================================================================
drc       no violation in the kit's KLayout deck nor in Magic's full rules
lvs       Magic and netgen match the schematic's 76 devices and 12 ports
          uniquely (61 devices and 36 nets in netgen, after each xrpd's
          segments are joined, parallel devices merged and shorted
          dummies dropped)
pex       capacitance only, 1,378 fF of wiring (core.wiring_fF)
spec      pwell_forward met at all four corners, worst 0.125 V at tt
rebuilt   ip/wells.sp equals the script's fresh copy
faults    pwell_taps_joined (both wells' tap bars drawn to the axis, where
          they meet) turns lvs from a match into a failure
========  ==================================================================

5 Figures on the extracted core
===============================

The figures of this section are on the drawn core with the resized bulk
drivers, extracted (capacitance only). The mixer's other cells (ifbuf,
envdet, strongarm) are schematics, so the sign-off prints these rows as
met on the schematic. The first row is from the full run of section 4
(core_wellbias deck); the others are from ``signoff sim
signoff/mixer.toml BENCH --corner C``, one bench a run, at the corners
named. They are listed in this table.

======================================  =====  =======  ======  ======  =====
Row (bench)                             tt     ss_cold  ss_hot  ff_hot  limit
======================================  =====  =======  ======  ======  =====
pwell_forward, core alone (V)           0.122  0.109    0.098   0.132   0.3
pwell_forward, mixer (wellbias) (V)                             0.153   0.3
bulk_delta (bulkgain) (dB)              1.38                            1.0
stability, worst margin (deg)           69.56           67.47           60
startup, all nodes (ns)                        857                      1000
gain_lo600 (gain) (dB)                                  7.76    6.49    5
======================================  =====  =======  ======  ======  =====

The wellbias and gain figures are the same at both ends of the LO
common-mode range (lo_cm 0.3 and 1.3 V). The bulkgain run at tt gives 7.77
dB with the drive on and 6.39 dB with it off, a well swing of 122.9 mV and
a well phase error of -21.8 degrees. Start-up at ss_cold is set by the
detector (det_n, 857 ns); the bulk drivers settle in 19 ns, the wells in
416 ns and the tail in 638 ns.

The margins of each stage are listed in this table, extracted against the
schematic (the same command with ``--schematic``). The two drivers give the
same figures; the second figure of each cell is the unity-gain frequency in
GHz.

=======  ===============  ===============  ===============  ===============
Corner   Stage 1,         Stage 2,         Stage 1,         Stage 2,
         extracted        extracted        schematic        schematic
=======  ===============  ===============  ===============  ===============
tt       69.73 deg, 1.35  69.56 deg, 1.30  71.58 deg, 1.49  73.05 deg, 1.54
ss_hot   67.47 deg, 0.87  67.50 deg, 0.91  68.63 deg, 0.96  71.22 deg, 1.07
=======  ===============  ===============  ===============  ===============

The wiring costs stage 1 from 1.2 to 1.9 degrees and stage 2 from 3.5 to
3.7 degrees. Every loop keeps more than 62 degrees, so no coupling is
chased on this drawing. Not run on it yet: gain at tt and ss_cold,
headroom, stability at ss_cold and ff_hot, start-up at tt and ss_hot, and
the mixer's pwell_forward at tt, ss_cold and ss_hot.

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
margin of that driver came to 61.0 degrees at tt. The resized driver keeps
the order, with the filtered enable ens on the en track.

6.2 Probes inside the core
--------------------------

The sign-off renames the nets of an extracted cell from x1/n to x1_n and
rewrites a deck's probes to match, but only where the extracted cell's
instance name starts the path: its pattern needs the instance name with
no letter, digit, underscore or dot before it. The decks reach the core
as xdut.xcore,
one level down, so xdut.xcore.xgm.g_p stayed as written and found no net.
The pair's gates, the tail and vg are now nets of the core (ports of gm),
probed as xdut.xcore.g_p; the p-wells are core ports, probed as
xdut.pw_p; the bulk drivers' nets are written from a variable that starts
at the core's instance, ``set bd_p = xcore.xbd_p.``, which the sign-off
rewrites to ``xcore.xbd_p_`` on the extracted core. The reference node vbn is
gone: the mirror's drain and gate are one net, the iref pin.

6.3 Enable wire beside the MIM column
-------------------------------------

The first drawing of the resized driver ran the ens riser in m3 0.45 um
from the bottom plates of xcc and xcin. The DRC of the sign-off failed in
both decks: capm.11 wants unrelated m3 1.34 um from a MIM (it was 0.95 um
from the capm), and m3.3cd (met3.3d in Magic) wants 0.4 um beside m3 wider
than 3 um. The riser now runs 1.45 um from the capm, and g1 rises from
xrf1's head, so that the two wires do not overlap.
