=======================
Drawn core layout, note
=======================

1 Floorplan
===========

The core (transconductor, quad, both bulk drivers and their bias drvbias)
is drawn by one script, layout/core.py, run by ``make layout``, which
writes the GDS, the plot below and the well junctions of ip/wells.sp. The
cell measures 150.9 x 223.7 um, 33,748 um2 (the lvs check's core.area_um2
in the final ``signoff run signoff/core.toml``, SIGNOFF PASS, after the
drivers grew for their drawn wiring: Bulk step on the extracted core,
note), most of it MIM. Sections 3 and 6 give the drawing before that
change, 146.0 x 223.7 um and 2,359 fF of wiring. Its blocks are placed as in this
table, with x = 0 the quad's axis; every block but drvbias is mirrored
about it.

=====================  ==========================================================
Block                  Place and arrangement
=====================  ==========================================================
quad                   two deep n-wells, 17.77 x 11.98 um, 6.4 um apart either side
                       of the axis; each holds its phase's two switches (12
                       fingers of 8/0.15 um) with p-well taps beside and between
                       them, gates strapped in poly and m2
LO MIMs, xrl           44 x 44 um above each well, from 6 um off the axis and 17 um
                       up, bottom plate on the LO pin; the 30 um vlob resistors
                       run between them, their lg heads reaching the switch gates
                       in m3 under the MIMs
d_n, d_p buses         m2 under the wells, d_n above d_p, so that no d_n column
                       crosses a d_p one; the switch sources come down and the pair
                       and bleeder drains come up onto them
pair                   below the buses, 32 fingers of 5/0.25 um in eight islands of
                       four (sources out, drains between) as ABAB BABA about the
                       axis, a dummy at each end tied to s_p; g_p strapped above,
                       g_n below, each side's source on its own m2 bus
bleeders               a half each side of the pair, fingers of 16/0.5 um, from the
                       axis out: dummy, two of xmb_n, two of xmb_p, dummy, so that
                       both are common-centroid about the axis like the pair;
                       drains up to the buses, vbl strapped below; xmbd beyond the
                       right half in its n-well
degeneration           each side's three 5.73/0.51 um resistors stacked under its own
                       half of the pair, s_p left and s_n right: outer heads up to
                       the source bus, inner heads down to the tail
tail rows              the 32 tail units with xmref (R), xmpm (P) and xmbm (M), 20/1
                       um in two fingers each, in three rows: 12 T, TTTT P R M TTTT,
                       12 T; the middle row flipped so that it shares the first
                       row's vss tap and the third row's buses; that row's strap
                       cut either side of M, whose own piece is vbm
pmos mirror            xmpd, xmps, xmpl in two rows of ABCCBA ABCCBA about one n-tap
replica                xmrs over xrh, xmrg over xrdr, and xmrb, on one tap, with a
                       second tap up the outer side of xmrs
RF MIMs, xrg           40 x 40 um either side of gm, bottom plate on the RF pin,
                       top plate on the gate; the gate arrives in m3 from the
                       pair's gate lines at equal distances from the axis and
                       rises to m4 2 um west of the plate, xrg's head beside it
decoupling             at the foot: xcbm, xcvg, xcvbn and xcvl on one vss plate,
                       xcvbl on a vdd plate beside them; xrbm straight across
                       above them
bleed enable           xmbsp and xmbsn as mirror images under the pair's ends, each
                       gate on a stub of its line to the RF MIM; xmbi beyond the
                       second pmos row in its n-well; xmbc beside the replica on
                       vbm; bz in m3 and m2 between them
well drive             under each LO MIM beside its well: xcout (13.3 um) on the
                       p-well's plate, 1.2 um under the LO MIM's, fed
                       straight by the p-well bar; xrwa and xrwb running in to the
                       source buses; xrpd's four segments of 64.25 um down outside
                       the RF MIM, joined head to head, pw in and vss out both at
                       the top
bulk drivers           beyond the LO MIMs, from 52.5 um off the axis, their plates
                       1.5 um clear of the LO MIM's: pmos row low, nmos row high,
                       four m2 tracks (o2, ens, o1, n2) between them; each stage's
                       pfet gate faces its MIM below and its nfet gate its MIM
                       above, so no gate runs beside an output; xrp beside each
                       pfet, xrn beside each nfet MIM, xcen above, xren along the
                       top edge
drvbias                on the axis above the LO MIMs: xpm and xpd in two rows of
                       MMMMMMDDMMMMMM about one n-tap, whose lowest bus is nb and
                       runs out to both drivers alike; xmw and xrw on the left, fed
                       iref in m3 from the axis; xmr and xcnb on the right
=====================  ==========================================================

Supplies reach gm by m4 spines beside it (vss at 12.65 um, vdd at 17.0 um
off the axis) and the quad's rings and drvbias by a second pair up the
axis; m3 lines under the LO MIMs carry them out to the well drive and the
drivers. iref runs up the axis in m4 from the tail rows to drvbias and down
to its MIM, vlob in m3 from the xrl heads to the replica and its MIM. The
sizes stand in a table at the head of the script, one entry a device (for
the tail units, each side's degeneration and xrpd, a size and a count),
and the blocks are placed from those sizes.

The constants that place the blocks around the quad at these sizes are in
this table (x off the axis, y from the bottom of the deep n-wells); the
script asserts the plate spacings that they keep.

===============  =============  ==================================================
Constant         Value (um)     Sets
===============  =============  ==================================================
X_LO, Y_LO       6.0, 16.75     inner edge of each LO MIM; its LO strip, 0.25 um
                                under the MIM, whose bottom plate clears xcout's by
                                1.2 um (capm.2b)
X_CO, Y_CO       27.0, 1.5      xcout's corner, beside the well under the LO MIM
X_BD             52.5           inner edge of each driver, its plates 1.5 um
                                beyond the LO MIM's (capm.2b, capm.11)
Y_VDDR, Y_VSSR   24.2, 42.1     the driver's n-tap and p-tap
T_O2 to T_N2     31.8 to 34.8   the driver's four m2 tracks, 1.0 um apart
Y_NB             51.5           nb across the driver, under its enable MIM
Y_NBT            62.9           nb out of drvbias, 1.9 um above the LO MIMs
Y_IR, Y_VS       62.5, 63.7     iref and vss in m3 to drvbias, iref 1.35 um above
                                the LO MIMs (capm.11)
Y_EN             81.7           xren and bulk_en along the top edge
===============  =============  ==================================================

Y_NBT follows the LO MIM's size, and Y_IR, Y_VS and Y_EN follow Y_NBT.

.. image:: ../plots/core_layout.png

2 Wells, junctions and taps
===========================

Each p-well is the hole of its deep n-well's n-well ring, 15.57 x 9.78 um
(152.3 um2, 50.70 um of perimeter); each deep n-well is 17.77 x 11.98 um
(212.9 um2, 59.50 um). The ring carries an n-tap contacted all round and is
tied to vdd by m1 on its two sides, from the vdd spine up the axis. Magic's
technology extracts neither the p-well to deep n-well junction nor,
outside a photodiode, the deep n-well to substrate diode, and the
sign-off's LVS refuses either as a schematic device, so both stay out of
the core. The p-wells are ports of the core (pw_p, pw_n, labelled on the
tap metal), and the subcircuit wells beside it in the mixer holds, for each
phase, the p-well junction (the kit's model less its series resistance),
the kit's ps2dn diode and the tie from the deep n-well to vdd. The script
writes the areas into ip/wells.sp, and the sign-off compares that file with
a fresh build.

The tie is 79 ohm a well (``make layout`` prints 79.4), from the kit's
Magic technology: 2.2 kohm/sq for the deep n-well and 0.95 kohm/sq for the
n-well, typical. Uniform current under the 15.57 x 9.78 um p-well flowing
out to the ring gives 70 ohm at its mean potential, and the 0.75 um from
the hole's edge to the tap's centre line, deep n-well and n-well in
parallel along the ring, adds 9 ohm. A real resistance there is what lets
a run start at rest (see the note on deep n-well diodes).

3 Extraction
============

Magic's capacitance-only extraction, as the sign-off runs it, holds
2,359 fF of wiring (core.wiring_fF of the run of section 4). Most of it
lies between the plates of the MIMs and their own m4 and m3, in parallel
with the capacitors: 138 fF between rf_p and g_p, 167 fF between lo_p and
lg_p. The loads that matter are in this table, per net, from the netlist
that ``signoff extract signoff/core.toml core`` wrote of this drawing
(build/extracted/core.spice, extracted, the same 2,359 fF); the driver's
nets are those of xbd_p, and xbd_n's are the same.

=========================  ===========  ====================================
Net                        Wiring (fF)  Of which
=========================  ===========  ====================================
g_p, g_n                   188, 185     37 and 35 to vss, 138 to rf
d_p, d_n                   79, 77       11 to its own source s_p or s_n,
                                        16 to each output (the switches'
                                        columns), 9 to vdd (bleeders), 7
                                        between them
lg_p, lg_n (switch gates)  188, 188     167 to lo, 4 to vss, 3 to pw
lo_p, lo_n                 215, 215     167 to lg, 36 to vss
out_p, out_n               47, 48       16 to each of d_p and d_n, 5
                                        between them
pw_p, pw_n                 62, 62       22 to vdd, 17 to o2, 12 to vss
s_p, s_n                   32, 31       11 to d, 7 between them
nb                         95           43 to vss, 26 to pb, 18 to vdd
driver o1                  16.9         2.0 to gn2, 1.3 to gp2 (beside xcn2,
                                        xcp2)
driver o2                  36.4         17.0 to pw
driver gn1, gp1            9.5, 6.8     4.0 and 2.0 to lo
driver gn2, gp2            6.1, 7.0     2.0 and 1.3 to o1
=========================  ===========  ====================================

The driver's gate nodes see their own stage's input; of an output they see
only their own stage's, at most 0.9 fF (gp2 to o2), across the feedback
resistor's own path.

The RF MIMs have since been turned over, top plate on the gate. In the
present drawing g_p carries 164 fF of wiring, 12 fF of it to vss and
138 fF to rf_p, and rf_p carries the bottom plate's 27 fF to vss (netlist
of ``signoff run signoff/core.toml --only drc,lvs,pex,rebuilt``).

4 Checks
========

``signoff run signoff/core.toml`` on this drawing (.ci/run on a clean
clone of commit cf62f03), with the ten resistors of section 6.4 at
0.51 um, ends SIGNOFF PASS, with the results of this table.

========  ==================================================================
Check     Result
========  ==================================================================
drc       no violation in the kit's KLayout deck or in Magic's rules
lvs       Magic and netgen match the schematic's 128 devices and 12 ports
          (after parallel devices are merged, each xrpd string joined and
          shorted dummies dropped)
pex       capacitance only, 2,479 fF of wiring (core.wiring_fF)
spec      pwell_forward met at all four corners, worst 0.125 V at ff_hot,
          with the supply ramp and the iref enable among its cases
rebuilt   ip/wells.sp equals the script's fresh copy
faults    pwell_taps_joined (both wells' tap bars drawn to the axis, where
          they meet) turns lvs from a match into a failure: the ports pw_p
          and pw_n are shorted
========  ==================================================================

5 Figures on the extracted core
===============================

The figures of this section are on this drawing, extracted (capacitance
only); the mixer's other cells are schematics. The first row is from the
run of section 4 (core_wellbias deck, the core alone, at each corner); the
second from ``signoff sim signoff/mixer.toml gain --corner tt --samples 0
-j 1 --out build/l_gain``. They are listed in this table.

==============================  =====  =======  ======  ======  =====
Row                             tt     ss_cold  ss_hot  ff_hot  limit
==============================  =====  =======  ======  ======  =====
pwell_forward, core alone (V)   0.066  0.076    0.059   0.061   0.3
gain (dB)                       7.71                            5
==============================  =====  =======  ======  ======  =====

The gain run gives the same 7.71 dB at both ends of the LO common-mode
range (lo_cm 0.3 and 1.3 V), with a gate amplitude of 13.3 mV.

Not run on this drawing: every other row of the mixer's sign-off (gain at
the other corners, bulk_delta, stability, start-up, headroom, power, the
self-test rows and the model), and the fault pair_drawn_short, which the
mixer's sign-off plants.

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
margin of that driver came to 61.0 degrees at tt. The split-gate driver
puts no gate on a track at all (section 1).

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
than 3 um. The riser was moved to 1.45 um from the capm. In the split-gate
driver ens comes down in m3 between the nfet gate MIMs, 1.65 um from
each.

6.4 Resistors of 0.5 um under Magic's rules
-------------------------------------------

The degeneration resistors (5.73/0.5 um) and the drivers' xrn1 and xrn2
(0.35/0.5 um) fail Magic's P+ poly.1a in the sign-off's DRC, ten
violations, while the kit's KLayout deck passes them. The length is the
cause, not the width or the contact slots: Magic's technology takes the
0.08 um of body next to each head as head (its xpc layer, grown into the
polyres region), so a 0.5 um body leaves 0.34 um of xhrpoly, and it
applies the 0.35 um width rule across the body as well as along it; it
adds the 0.16 um back when it extracts L. The kit's own cells drawn by
Magic's device generator, res_high_po_5p73 and res_high_po_0p35 at
l = 0.5 um without a guard ring, fail the same rule once each in Magic's
full rules, and the 5p73 cell at l = 0.51 um passes (a Magic run of the
kit's generator, not kept), so no drawing of a 0.5 um body passes.

The script's heads now follow those cells: 2.08 um of poly past the body,
with the contact slots starting at the body's edge, so that the body
spans contact to contact as the model takes it. Before, the slots stopped
0.08 um short of the body at each end, which put 0.16 um of head poly
between the contacts of every resistor, seen by neither check. The change
moves no check. A trial copy of the script with the ten resistors at L = 0.51 um
(not committed) is clean in both decks, and LVS then fails on their L,
0.51 against 0.5 um (``signoff run signoff/core.toml --only drc,lvs``).
Fixed in the netlists: the ten resistors are 0.51 um long, a body 2 %
longer, which moves the degeneration and the drivers' gate-bias
resistance by at most that, and both decks pass.

6.5 Bleeders' n-well beside the deep n-wells
--------------------------------------------

The first drawing put the bleeders' tops level with the pair's, their
n-well 2.6 um under the deep n-wells. Magic's nwell.7 wants 4.5 um between
an n-well and a deep n-well. The bleeders now start 4.7 um under the wells,
and their drains run 1.9 um further up to the buses. Their 16 um fingers
then left the far end of the diffusion more than 15 um from the n-tap
under them (Magic's LU.3); the tap now turns up the outer side of each
half.

6.6 Switch sources and pair drains on one bus
---------------------------------------------

With d_p above d_n, the first drawing's switch-source and pair-drain
columns of d_n crossed the d_p bus and ran beside d_p columns of the
other side, and vias of like columns overlapped (via.1a_b). With d_n above
d_p, no d_n column crosses a d_p one, the bleeders sit 0.43 um clear of
the outer switches' columns, and columns that land within 0.42 um of each
other on one bus share one via under an m1 patch.

6.7 Drawing errors that LVS found
---------------------------------

Three wiring errors of the first drawing were found by the sign-off's LVS
and mended: the tail rows' iref stacks stood at the mirror image of their
column, one of them on vbl's m3, which joined iref and vbl; the gate straps
of the single-finger diodes xmbd and xmr ended short of their contact,
which left both gates open; and xmw's source columns stopped 0.17 um under
the m1 that joins them to xrw.

6.8 LO MIMs, drivers and drvbias at the larger quad
---------------------------------------------------

The size table took the switches to 96 um in 12 fingers and the LO MIMs to
44 um while the floorplan's constants stayed at the 64 um drawing. The
wells grew 3.5 um outward and the LO MIMs 4 um up and out, and the
sign-off's DRC failed in both decks (``signoff run signoff/core.toml
--only drc,lvs,rebuilt``): the LO MIMs' bottom plates touched the well
plate of xcout (capm.2b) and their LO strip came 0.13 um from xcout's via2
column (m2.2); each LO MIM reached under the inner edge of its driver,
where the o2 stack stood on its edge (capm.1, capm.5, via3 width) and the
driver's m3 ran within 1.34 um of its capm (capm.11); and its top reached
drvbias's nb, iref and vss lines and their stacks (via3.1_b, capm.8,
capm.7). LVS found lo_p, lo_n, iref, pw_p, pw_n and vss on the
substrate's net. The LO strip now stands 1.2 um higher, so the LO plates
clear xcout's by 1.2 um; the drivers stand 4 um further out and 1.2 um
higher, their plates 1.5 um beyond the LO MIM's and the LO stack under
xcp1 clear of that MIM's plate; drvbias, its lines and the top edge stand
5.2 um higher, with nb 1.9 um above the LO MIMs. Those rows now follow the
LO MIM's size, and the script asserts the plate spacings. The cell went
from 144.3 x 218.7 um to 146.0 x 223.7 um.

6.9 Replica out of a tap's reach
--------------------------------

With xmrs at 36 um in four fingers, its 9 um fingers put the top of its
diffusion 16.4 um from the replica's tap below, and Magic's LU.2 (N
diffusion within 15 um of a p-tap) failed at nine points along it. A
p-tap now runs up the outer side of xmrs, tied to the tap below in m1.
