=================================
IF buffer and gm/ID tables, notes
=================================

1 Design
========

The IF buffer (ip/ifbuf.sp) contains the mixer loads, the IF filter at the
load nodes and one source follower per side. Each load is a res_high_po of
2.85 um by 9.3 um, 1.20 kohm at tt, which drops 0.6 V at the 0.5 mA that each
quad drain carries. The filter is a pair of cap_mim_m3_1 of 25 um by 25 um
from out_p to out_n, placed with opposite plates so that each load node
carries one bottom plate, and one MIM of the same size from each load node to
vss for the common mode at twice the LO. The followers are nfet_01v8 of
80 um by 0.15 um, each in its own deep n-well with its body at its source, and
each is biased by an nfet_01v8 sink of 50 um by 1 um mirrored from vbn
(250 uA). The 10 kohm IF load takes another 50 uA, so each follower carries
about 0.3 mA.

The devices are listed in this table.

=========  ================================  ===================================
Instance   Device and size                   Reason
=========  ================================  ===================================
xrl_p/n    res_high_po 2.85 x 9.3 um         1.2 kohm, 0.6 V drop at 0.5 mA
xcd_a/b    cap_mim_m3_1 25 x 25 um, 1.27 pF  differential pole 20 MHz at tt
xcg_p/n    cap_mim_m3_1 25 x 25 um, 1.27 pF  common mode at 4.88 GHz
xmf_p/n    nfet_01v8 80/0.15 um, nf 16       gm/ID 17 at 0.3 mA, low VGS
xms_p/n    nfet_01v8 50/1 um, nf 5           2.5 times the 100 uA reference
=========  ================================  ===================================

2 Block bench results
=====================

The block bench (benches/blocks/ifbuf_block.sp) drives out_p and out_n with
0.5 mA each from bench current sources, with 20 uA of 2 MHz and 100 uA of
2.44 GHz differential current on top, and loads each IF output with
1 pF in parallel with 10 kohm. The bias is a copy of the diode in gm fed
100 uA. The figures in this table come from the schematic, in ngspice-45,
from runs of that bench outside CI, made before the p-well junctions took
the model of ip/models/junctions.spice; on the later netlist a signoff sim
of the block at ss_cold gives a sink minimum of 0.187 V and an IF DC of
0.212 V, against 0.202 V and 0.227 V in the table. The kit's library has no section
with ss devices and high resistance and capacitance, so the slow and fast
runs used a local section built from the kit's own FET, resistor and
capacitor parameter files.

==============  ======  =======  ======  ======  =====================
Figure          tt      ss_cold  ss_hot  ff_hot  Target
==============  ======  =======  ======  ======  =====================
vout_dc (V)     1.199   0.956    0.910   1.442   vdd - 0.6 V at tt
vif_dc (V)      0.543   0.227    0.273   0.868   0.5 to 0.6 V at tt
vsink_min (V)   0.519   0.202    0.247   0.849   at least 0.15 V
gain_sf_db      -0.51   -0.58    -0.69   -0.62
att_2g44_db     52.6    54.6     56.8    50.5
loss_2m_db      0.042   0.065    0.074   0.027   under 0.1 dB
att_11m_db      1.13    1.62     1.82    0.74
fpole_mhz       20.2    16.3     15.3    25.4    at least 13.1 MHz
current_ua      246     233      235     252     sink, each side
power_mw        1.05    0.82     0.83    1.26    1.1 mW at tt
==============  ======  =======  ======  ======  =====================

The crossings were run once with the same bench. Their worst figures are
listed in this table.

========================================  ===========  ==========
Crossing                                  vsink_min    loss_2m_db
========================================  ===========  ==========
ff devices, high R and C, 1.62 V, 105 C   0.323 V      0.075
ss devices, low R and C, 1.62 V, -40 C    0.364 V      0.023
ff devices, high R and C, 1.98 V, -40 C   0.620 V      0.066
ss devices, low R and C, 1.62 V, 105 C    0.419 V      0.026
========================================  ===========  ==========

Two mismatch samples at tt gave follower outputs within 3 mV of each other.
The full fixed-seed mismatch run was not made on this block.

3 Design failures
=================

3.1 Operating-point vectors of a DC sweep
-----------------------------------------

The first gm/ID deck read @m.xm1.msky130_fd_pr__nfet_01v8[gm] with let after
the sweep and got one value, the last point. Device quantities are only kept
over a sweep when they are saved, so sizing/gmid.py saves every probe before
the dc command and writes them with wrdata.

3.2 Capacitance signs
---------------------

The BSIM model reports cgs and cgd as transcapacitances of negative sign in
strong inversion, which gave a negative fT. The tables use the magnitude of
cgs + cgd.

3.3 pfet gm/ID is not monotonic
-------------------------------

The pfet_01v8 gm/ID dips and rises again in weak inversion (for example at
L 0.15 um, 27 C), so a look-up over the whole sweep had two answers. lookup()
walks down from the top of the sweep to the first local peak and uses only
that strong-inversion branch. A gm/ID above that peak raises ValueError.

3.4 Follower current over budget
--------------------------------

With 300 uA sinks the followers drew 1.24 mW at tt, because the 10 kohm IF
load takes about 53 uA of DC from each follower on top of its sink. The sinks
were reduced to 250 uA (W 50 um), which gives 0.30 mA in each follower and
1.05 mW at tt.
