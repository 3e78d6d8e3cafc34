=====================================
Bulk step on the extracted core, note
=====================================

1 Failure
=========

On the drawn core the bulk step at tt fell under the specification's
1.0 dB, and the well lagged its LO phase by more than the well-drive budget
allows. The bulkgain bench's figures before the fix are listed in this
table, from ``signoff sim signoff/mixer.toml bulkgain --corner tt
--samples 0 -j 1`` on the extracted core and the same command with
``--schematic``, both with the drawn well junctions beside the core.

==========================  =========  =========  =====
Figure at tt, 400 mVpp LO   Schematic  Extracted  Limit
==========================  =========  =========  =====
bulk_delta (dB)             1.240      0.909      1.0
gain, drive on (dB)         6.623      5.937
gain, drive off (dB)        5.384      5.028
well phase (deg)            -12.9      -33.4      30
well half swing (mV)        99.6       74.4       50
==========================  =========  =========  =====

A negative phase is a lag. well_phase_tt was missed as well as
bulk_delta. At ss_cold the well of the same extraction lagged by 54.7
degrees with a half swing of 64.2 mV (the probe deck of section 2 on the
same netlist with the bench's ss_cold header), over the 45 degrees of
well_phase_ss_cold. The bench itself was not run at ss_cold on that
drawing.

2 Cause
=======

The wiring of the driver's own nets, not the well junctions, took the
step. The amplitude and phase of each driver node at the LO frequency are
listed in this table, on the schematic and on the extracted core at tt.
They come from a probe deck, a copy of the bulkgain deck cut to one
transient (drive on, no RF, 400 mVpp LO, fundamental taken from 30 to
54.6 ns) and run in ngspice on the netlist and corner header that the
bench runs of section 1 wrote. It gives the bench's well swing and phase
within 0.1 mV and 0.1 degree. It is a design aid and not kept as a bench.

=====  ==================  ==================
Node   Schematic           Extracted
       (mV, deg)           (mV, deg)
=====  ==================  ==================
gn1    65.7 mV, 23.0 deg   63.8 mV, 22.4 deg
gp1    86.1 mV, 87.3 deg   83.9 mV, 74.1 deg
o1     183.2 mV, 185.4     172.5 mV, 172.9
gn2    81.7 mV, -136.0     77.8 mV, -150.8
gp2    106.4 mV, -107.9    88.5 mV, -131.6
o2     166.6 mV, -15.0     129.4 mV, -36.8
pw     99.5 mV, -12.9      74.3 mV, -33.4
=====  ==================  ==================

Phases are against lo_p. Stage 1 loses 6 % and 12 degrees at o1, stage 2
a further 17 % and 9 degrees at o2, and the coupling into the well 4 %.
With the wiring capacitors of every driver net (gn1, gp1, o1, gn2, gp2,
o2, ens, n2 and the p-well) taken out of the extracted netlist, the probe
gives 99.3 mV and -13.7 degrees, the schematic's figures. The well's
response with one net's wiring taken out at a time is listed in this
table (same probe deck, extracted, tt).

==============  ===========  ==============  ===========
Net taken out   Wiring (fF)  Well swing (mV)  Phase (deg)
==============  ===========  ==============  ===========
none                         74.3            -33.4
o1              16.9         79.6            -24.3
o2              36.4         81.6            -29.7
pw              61.6         82.8            -31.5
gn1             9.5          76.1            -32.0
gp1             6.8          74.9            -30.7
gn2             6.1          75.5            -31.2
gp2             7.0          76.0            -31.2
==============  ===========  ==============  ===========

The wiring figures are each net's sum in the extracted netlist of one
driver. o1 costs the most phase for its size. Of its 16.9 fF, 10.4 fF go
to the supplies, and taking out those 10.4 fF alone gives back 5 degrees
and 3.5 mV. The gates' own losses are small, each between 0.6 and 1.8 mV,
and a fifth to nearly a half of each gate's wiring is coupling from its
own stage input, which helps. The phase lost at every node adds up, and a
lag costs the step as much as a smaller swing does.

Of the p-well's 61.6 fF, 21.9 fF go to vdd. Magic's technology takes the
p-well over the deep n-well as an overlap capacitance of 120 aF/um2,
18.3 fF on the 152.3 um2 p-well, and the p-well to deep n-well junction of the
wells subcircuit beside the core also carries it, so that part is counted
twice. It stays, since the extraction is the sign-off's, and the fix was
sized with it in place.

3 Fix
=====

The stages were given more gm and more lead rather than more coupling
alone, because every size that raises the swing at a fixed current also
adds lag. The changes are listed in this table.

========  ==========================  ==========================  =============================
Instance  Before                      After                       Reason
========  ==========================  ==========================  =============================
xpm       pfet_01v8 240/1 um, nf 48   pfet_01v8 280/1 um, nf 56   driver bias 1 to 7 of xpd
xrn1      res_high_po 0.35 x 0.51 um  res_high_po 1.41 x 0.51 um  stage 1 nfet gate lead,
          1.47 kohm                   0.40 kohm                   corner near 2.2 GHz
xcn1      cap_mim_m3_1 6.32 um        cap_mim_m3_1 9 um           nfet gate share of the LO
                                                                  with the lower xrn1
xrp2      res_high_po 0.35 x 1.1 um   res_high_po 0.35 x 0.8 um   stage 2 pfet gate lead,
          2.06 kohm                   1.76 kohm                   corner near 1.5 GHz
xcpad     cap_mim_m3_1 2.57 um        removed                     the well net's own 43 fF of
                                                                  wiring to the supplies and
                                                                  the quad takes its place
========  ==========================  ==========================  =============================

Resistances are the kit's typical values from its model at these sizes.
The drawing follows the sizes. xcn1 grows up and out, nb and the enable
MIM move up by 2.68 um to keep the plates 2.18 um apart, and xrn1 moves
out by 2.7 um and the driver's supply drops by 2.5 um, so that no poly
lies under the MIM (capm.10). The wider xrn1 takes a p+ implant as wide
as its own down to the p-tap (psdm.1). drvbias grows by two units of its
pfet mirror, and xmw, xrw, xmr and xcnb move out by 3 um. The core
measures 150.85 x 223.72 um, 33,748 um2 (the lvs check's core.area_um2 of
``signoff run signoff/core.toml --only drc,lvs,rebuilt``, which passes).
The wells do not move, and ip/wells.sp is unchanged.

Three other ways were tried on the former extraction with the device
values edited in its netlist (probe deck, tt). Each raised the swing by
lagging the well. A larger xcout (16 um) gave 76.7 mV at -36.3 degrees,
gate MIMs 20 % larger gave 83.0 mV at -42.1 degrees, and a fifth xmn2
finger with two more xmp2 fingers gave 82.3 mV at -34.6 degrees for
0.13 mA more, against 74.3 mV at -33.4 degrees. The gate MIMs keep their
bottom plates on the gates. Moving them onto the LO and o1 would take
about 2 fF of plate off each gate, worth less than the 1.8 mV that the
whole of gn1's wiring costs (section 2), and o1 is the node where wiring
costs most.

4 Figures after the fix
=======================

The figures of the fixed driver on its extracted core are listed in this
table. Each comes from ``signoff sim signoff/mixer.toml BENCH --corner
NAME --samples 0 -j 1`` on this drawing (extracted core, the other cells
schematic).

=======================  =======  ===============  ===========  =====
Figure                   Corner   Before           After        Limit
=======================  =======  ===============  ===========  =====
bulk_delta (dB)          tt       0.909            1.132        1.0
gain, drive on (dB)      tt       5.937            5.863
gain, drive off (dB)     tt       5.028            4.732
well_phase_tt (deg)      tt       -33.4            -14.7        30
well_swing (mV)          tt       74.4             80.2         50
well_phase_ss_cold       ss_cold  -54.7 (probe)    -38.3        45
(deg)
well_swing (mV)          ss_cold  64.2 (probe)     74.1         50
well_swing (mV)          ss_hot                    65.6         50
well_swing (mV)          ff_hot                    76.1         50
pwell_forward (V)        ss_cold                   0.110        0.3
pwell_forward (V)        ff_hot                    0.119        0.3
pwell_forward, core      ss_cold  0.076            0.071        0.3
alone (V)
pwell_forward, core      ff_hot   0.061            0.072        0.3
alone (V)
power (mW)               tt       9.554            9.774        10
stability (deg)          ss_cold                   72.7         60
=======================  =======  ===============  ===========  =====

The step rises by 0.22 dB, of which 0.07 dB is lost from the gain with
the drive on and 0.30 dB from the gain with it off. The larger stage 1
input network, with its lower resistance, loads the LO pins, whose
amplitude at 400 mVpp drops from 95.0 to 90.6 mV a side (probe deck, tt,
drive on), and at this LO level both gains follow it. The drive makes up
for most of it when on, and not when off.

The probe figures are marked, the rest are bench figures. The core-alone
rows come from ``signoff sim signoff/core.toml core_wellbias --corner
NAME --samples 0 -j 1``, and their figures before the fix from the Drawn
core layout note, section 5. The mixer's pwell_forward is the worst of
the wellbias bench's seven cases and of lo_cm at 0.3 and 1.3 V, which give
the same figure. At ss_cold it is the 600 mVpp case with RF, at ff_hot
the bulk_en fall at 600 mVpp. The least margin of stability at
ss_cold is stage 2's, and stage 1 has 77.1 degrees. The drivers' branch
of the power bench rises from 2.367 to 2.587 mW. In the operating point
of the bulkgain deck at tt (schematic), stage 1 carries 257 uA, stage 2
319 uA and nb 81.6 uA, with 6 mV across the enable foot.

The same bulkgain runs give the well phase as -45.9 degrees at ss_hot and
+13.3 degrees at ff_hot. No phase row stands at those corners, and ss_hot
was not run before the fix.

5 Open points
=============

The Drawn core layout note still gives the former cell size, driver
constants and driver wiring (sections 1 and 3); this note supersedes
them. The gate MIMs' rejection of 10 MHz was not rerun stage by stage.
The bulkdrv block bench at tt (``signoff sim signoff/mixer.toml
bulkdrv_block --corner tt --schematic --samples 0``) gives the driver
output at 10 MHz 53.9 dB under its swing at 2.44 GHz. The gain,
headroom, start-up and self-test rows were not run on this drawing, nor
the whole sign-off of the core with its planted fault.
