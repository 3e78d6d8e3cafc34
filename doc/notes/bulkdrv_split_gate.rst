=================================================
Bulk drivers on the specification's devices, note
=================================================

1 Failure
=========

The bulk drivers that met the well rows at every corner (Bulk drive at
the corner extremes, note, section 3) were self-biased CMOS inverters of
nfet_01v8_lvt and pfet_01v8_lvt. Low-threshold devices are outside the
specification's device set (nfet_01v8 in deep n-well or not, pfet_01v8,
res_high_po, cap_mim_m3_1). Those drivers also drew more current than
the transconductor's 1.0 mA tail, and their current and lead followed the
supply and the thresholds. Their figures on the bulkdrv block bench at
400 mVpp are listed in this table, from ``signoff sim signoff/mixer.toml
bulkdrv_block --corner NAME --schematic``, with the bench's former 0.5 mA
quad sources.

=======  ================  ====================  =================
Corner   Well phase (deg)  Well half swing (mV)  Both drivers (uA)
=======  ================  ====================  =================
tt       28.7              154.3                 2288
ss_cold  -16.7             111.9                 768
ss_hot   -21.6             117.2                 1279
ff_hot   53.5              103.4                 4143
=======  ================  ====================  =================

The whole mixer gave 154.2 mV, 29.1 degrees and a bulk step of 1.57 dB
at tt (``signoff sim signoff/mixer.toml bulkgain --corner tt
--schematic``).

2 Cause
=======

A self-biased inverter conducts only while its two thresholds sum to less
than the supply. With nfet_01v8 and pfet_01v8 they sum to about 1.70 V at
ss and -40 C against 1.62 V (Bulk drive at the corner extremes, note,
section 2), so on the specification's devices the inverter idles in weak
inversion there, and its current at the other corners is set by the
supply less the two thresholds rather than by a reference.

3 Fix
=====

3.1 Split-gate stages
---------------------

Each of the two stages keeps an nfet and a pfet on one output, but their
gates are AC-coupled from the stage input through two MIMs apart. The
nfet gate rests at nb, the gate of a replica nfet diode in the drivers'
bias block, through a short res_high_po, so the nfet carries a set
multiple of the bias current at every corner. The pfet gate rests at the
stage output through a short res_high_po, so the pfet sets the output a
VSG under vdd and carries the nfet's current. That resistor closes the
stage's only DC loop. The AC-coupled gate nodes are gn1 and gp1 (stage 1)
and gn2 and gp2 (stage 2).

The gate resistors are 1.46 to 2.33 kohm, which puts each gate's
high-pass corner between 1.1 and 2.2 GHz. That lead cancels most of the
lag of the stages' capacitive loads at 2.44 GHz, and each stage rejects
10 MHz by over 40 dB. The last stage is parked high by its enable foot
and pull-up while en is low, behind the enable filter, and drives the
well through xcout against the xcpad MIM pad, with the two 24 kohm
resistors to the sources and the 240 kohm pull-down as before. The sizes
are listed in this table, with the currents of one driver at tt from an
operating point of the bulkdrv block bench's circuit (schematic, no LO).
These are the first sizes of the split-gate driver; the sizes that it
took later are in ip/bulkdrv.sp and ip/drvbias.sp, with the reasons in
the notes Bleeding, degeneration and switch size (xmn2 20 um, xcout
13.3 um) and Bulk step on the extracted core (xcn1 9 um, xrn1 1.41 um
wide, xrp2 0.8 um long, no xcpad, xpm 280/1 um).

========  ===============================================  =================
Instance  Device and size                                  Current at tt
========  ===============================================  =================
xmn1      nfet_01v8 15/0.15 um, nf 3                       225 uA
xmp1      pfet_01v8 25/0.15 um, nf 5                       225 uA
xcn1      cap_mim_m3_1 6.32 x 6.32 um, 84 fF
xcp1      cap_mim_m3_1 3.96 x 3.96 um, 34 fF
xrn1      res_high_po 0.35 x 0.5 um, 1.46 kohm
xrp1      res_high_po 0.35 x 1.37 um, 2.33 kohm
xmn2      nfet_01v8 15/0.15 um, nf 3                       218 uA
xmp2      pfet_01v8 40/0.15 um, nf 8                       218 uA
xcn2      cap_mim_m3_1 4.2 x 4.2 um, 38 fF
xcp2      cap_mim_m3_1 3.2 x 3.2 um, 22 fF
xrn2      res_high_po 0.35 x 0.5 um, 1.46 kohm
xrp2      res_high_po 0.35 x 1.1 um, 2.06 kohm
xmne      nfet_01v8 40/0.15 um, nf 8, enable foot          218 uA, 4 mV drop
xcout     cap_mim_m3_1 8.59 x 8.59 um, 153 fF
xcpad     cap_mim_m3_1 2.57 x 2.57 um, 15 fF
xcen      cap_mim_m3_1 20 x 20 um, 0.81 pF, enable filter
========  ===============================================  =================

Capacitances and resistances are the kit's typical values. The sizes were
chosen by a search over the bulkdrv block bench's circuit at tt, ss_cold,
ss_hot and ss with low passives at -40 C, for the in-phase well swing at
tt within the phase rows and a drivers' current of about 1 mA at tt, then
for 40 dB of rejection at 10 MHz in each stage from an .ac run of the
same circuit. These search runs were ngspice runs of a copy of the block
bench with the sign-off's corner headers and start-up file, not figures
of record.

3.2 Bias
--------

The bias block (ip/drvbias.sp) mirrors the core's iref diode through a
source resistor: a Widlar cell with no loop, so it needs no start-up
circuit. Its current is the difference of the two gate voltages across
the resistor, so it rises with temperature and rises at low passives as
1/R. A pfet mirror turns it into nb's replica diode, and each stage nfet
is three replica fingers. The choice of this form against the
resistor-shunt form and a fixed current is in the note Bulk driver bias
over temperature. The bias devices are listed in this table.

========  =====================================  =============
Instance  Device and size                        Current at tt
========  =====================================  =============
xmw       nfet_01v8 40/1 um, nf 4, gate on iref  11.7 uA
xrw       res_high_po 0.35 x 12 um, 12.9 kohm    11.7 uA
xpd       pfet_01v8 40/1 um, nf 8, diode         11.7 uA
xpm       pfet_01v8 240/1 um, nf 48              69.9 uA
xmr       nfet_01v8 5/0.15 um, replica diode     69.9 uA
xcnb      cap_mim_m3_1 15 x 15 um, 0.46 pF
========  =====================================  =============

4 Runs
======

4.1 Block bench
---------------

The bulkdrv block bench now sets its quad sources to 0.4 mA a side and
prints the bias block's current apart from the drivers'. Its figures at
400 mVpp, the drivers' current at 400 and 600 mVpp, and the forward bias
at 600 mVpp are listed in this table, from ``signoff sim
signoff/mixer.toml bulkdrv_block --corner NAME --schematic --samples 0``
at the four corners and ``signoff sim benches/design.toml bulkdrv_block``
at the crossings.

===============  ===========  ===============  =================  ===============  ================
Corner           Phase (deg)  Half swing (mV)  Both drivers (uA)  Bias block (uA)  Forward bias (V)
===============  ===========  ===============  =================  ===============  ================
tt               3.7          118.3            975 and 1084       81.6             0.100
ss_cold          -21.5        117.2            736 and 882        67.5             0.108
ss_hot           -30.5        110.0            940 and 1061       82.1             0.104
ff_hot           33.4         105.9            1456 and 1506      98.6             0.112
ss_lowrc_hot     15.6         74.9             1074 and 1139      102.7            0.068
ss_lowrc_cold    26.3         74.2             813 and 894        84.9             0.079
ff_highrc_hot    -19.3        123.0            1000 and 1079      77.4             0.115
ff_highrc_cold   2.1          207.4            1066 and 1252      65.1             0.182
ff_lowrc_hot_lv  24.1         79.6             1147 and 1186      97.0             0.078
===============  ===========  ===============  =================  ===============  ================

The drivers and their bias draw 1.057 mA at tt with 400 mVpp and 1.165 mA
with 600 mVpp, against 2.288 mA before. The driver output at 10 MHz
(600 mVpp) lies 57 to 63 dB under its swing at 2.44 GHz at every corner
and crossing. An .ac run of the same circuit in ngspice, with the
sign-off's corner header and start-up file (schematic), gives each stage
40.3 to 44.9 dB between 2.44 GHz and 10 MHz at tt, ss_cold, ss_hot,
ff_hot, ss with low passives at -40 C and ff with high passives at
-40 C; the least is stage 2 at ss_hot.

4.2 Whole mixer
---------------

The rows on the whole mixer are listed in this table, one run of each
bench at each corner with ``signoff sim signoff/mixer.toml BENCH --corner
NAME --schematic --samples 0`` (schematic of the core; the drawn core is
the former one and was not run).

=======  ==============  ================  ====================  =================  =============  ================
Corner   Bulk step (dB)  Well phase (deg)  Well half swing (mV)  Loop margin (deg)  Start-up (ns)  Forward bias (V)
=======  ==============  ================  ====================  =================  =============  ================
tt       1.345           4.0               118.5                 75.9               626.6          0.140
ss_cold  1.194           -20.9             117.5                 72.4               847.5          0.145
ss_hot   1.381           -30.2             109.6                 73.1               831.5          0.140
ff_hot   1.098           33.6              105.5                 82.7               492.5          0.136
=======  ==============  ================  ====================  =================  =============  ================

The least loop margin is stage 2's at every corner; stage 1 has 78.8 to
93.3 degrees. At the crossings (``signoff sim benches/design.toml
stability``) the least margins are 72.1 degrees (ss, low passives,
105 C), 71.2 (ss, low passives, -40 C), 85.7 (ff, high passives,
1.62 V, 105 C), 84.2 (ff, high passives, 1.98 V, -40 C) and 84.6 (ff,
low passives, 1.62 V, 105 C). The wellbias bench at ff with high
passives, 1.98 V and -40 C gives 0.205 V, from 600 mVpp with RF at
-20 dBm. The driver and bias nodes settle within 91 to 133 ns of the
supply ramp; the start-up figure is set by the detector, as before.

5 Park step
===========

A first sizing of this driver, with a 160 fF xcout and the former 12 ns
enable filter, gave 0.274 V of forward bias at ff with high passives,
1.98 V and -40 C when bulk_en fell at 600 mVpp (wellbias bench, case 4,
schematic), over the 0.25 V budget. Parking lifts o2 by up to 1 V and
the larger xcout passes nearly half of that to the well, faster than the
well resistors can drain it. The filter is now 53 kohm and 0.81 pF,
about 43 ns. The same sizing then gave 0.200 V in that case, under the
0.226 V of the steady swing with RF (same bench and crossing).

6 Well swing against the pad
============================

The well swing is set last, against the forward-bias budget, by the MIM
pad xcpad. The swing at 400 mVpp for three pad sizes is listed in this
table (bulkdrv block bench, schematic, the driver otherwise as in
section 3).

==============  ==================  =================  =================
Corner          Pad 2.57 um, 15 fF  Pad 4.5 um, 43 fF  Pad 6.0 um, 76 fF
==============  ==================  =================  =================
tt              118.3 mV            104.3 mV           91.6 mV
ss_hot          110.0 mV            95.7 mV            83.3 mV
ss_lowrc_cold   74.2 mV             67.0 mV            60.1 mV
ff_highrc_cold  207.4 mV            180.7 mV           157.1 mV
==============  ==================  =================  =================

Each added 30 fF of pad takes about 12 % of the swing at every corner, and
the phase moves by 2 to 3 degrees of lag. The forward bias at 600 mVpp
on the same bench at ff with high passives, 1.98 V and -40 C falls from
0.182 V to 0.154 V and 0.129 V. The bulk step at tt follows the in-phase
swing: 1.01 dB at 79.5 mV in a smaller sizing (bulkgain, tt, schematic)
and 1.345 dB at 118.5 mV. Scaled with the swing (not run), the 4.5 um pad
would leave about 1.19 dB, so the pad can grow to about 4 um before the
step reaches 1.2 dB.
