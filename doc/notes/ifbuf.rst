=================================
IF buffer and gm/ID tables, notes
=================================

1 Design
========

The IF buffer (ip/ifbuf.sp) holds the mixer loads, the IF filter at the
load nodes and one source follower per side. Each load is a res_high_po of
2.85 um by 9.3 um, 1.20 kohm at tt, which drops 0.6 V at the 0.5 mA that each
quad drain carries. The filter is a pair of cap_mim_m3_1 of 25 um by 25 um
from out_p to out_n, placed with opposite plates so that each load node
carries one bottom plate, and one MIM of the same size from each load node to
vss for the common mode at twice the LO.

The followers are nfet_01v8 of 240 um by 0.15 um in 24 fingers of 10 um,
each in its own deep n-well with its body at its source. Each is biased by
an nfet_01v8 sink of 20 um by 1 um in two fingers, a copy of the reference
in gm, so 100 uA from vbn. The 10 kohm IF load takes another 30 uA at
ss_cold and up to 96 uA at ff_hot, so each follower carries 0.13 mA at
ss_cold, 0.16 mA at tt and 0.20 mA at ff_hot. The low current density
(gm/ID 22 at tt, 26 at ss_cold) sets a low VGS: at ss_cold the IF sits 0.09 V
higher than with the former 80 um followers at 0.3 mA, which is the room
that the sink needs under a -30 dBm two-tone IF. The follower gain, set
by the IF load and the output conductances, lies between -0.52 and
-0.66 dB over the corners and crossings (-0.40 to -0.83 dB before).

The sinks are mirrors of vbn, so their VDSAT is the reference's whatever
their size: 0.14 V at ss_cold, 0.18 V at tt and 0.22 V at ss_hot. A sink of
L 0.5 um or 2 um keeps the same share of its current at 0.15 V (92 % of its
current at 0.3 V at ss_cold), so the sinks stay exact copies of the
reference for the best ratio. A lower VDSAT would need a reference at a
lower current density. The gm/ID and VDSAT figures of this section come
from an operating-point run of the block bench's circuit (signoff sim with
--schematic, schematic), and the sink shares from a DC sweep of one sink
on vbn at ss_cold, neither kept as a bench.

The devices are listed in this table.

=========  ================================  ===================================
Instance   Device and size                   Reason
=========  ================================  ===================================
xrl_p/n    res_high_po 2.85 x 9.3 um         1.2 kohm, 0.6 V drop at 0.5 mA
xcd_a/b    cap_mim_m3_1 25 x 25 um, 1.27 pF  differential pole 20 MHz at tt
xcg_p/n    cap_mim_m3_1 25 x 25 um, 1.27 pF  common mode at 4.88 GHz
xmf_p/n    nfet_01v8 240/0.15 um, nf 24      gm/ID 22 at tt, low VGS
xms_p/n    nfet_01v8 20/1 um, nf 2           copy of the 100 uA reference
xdpw_p/n   p-well 18 x 15 um                 follower well, body at source
xddn_p/n   deep n-well 24 x 21 um            tied to vdd through a 50 ohm tap
=========  ================================  ===================================

Fingers of 5 um raise the follower's VGS by about 20 mV against fingers of
10 um at the same width and current. Widths beyond 240 um gain about 10 mV
for each further 80 um, while the 4.88 GHz rejection falls by 1.2 dB
(320 um in 32 fingers, ss_cold and ff_hot).

2 Block bench results
=====================

The block bench (benches/blocks/ifbuf_block.sp) drives out_p and out_n with
0.5 mA each from bench current sources, with 20 uA of 2 MHz and 100 uA of
2.44 GHz differential current on top, and loads each IF output with
1 pF in parallel with 10 kohm. The bias is a copy of the diode in gm fed
100 uA. The figures in this table come from ``signoff sim
signoff/mixer.toml ifbuf_block --corner NAME``, one corner a run, on the
schematic in ngspice-45.

==============  ======  =======  ======  ======  =====================
Figure          tt      ss_cold  ss_hot  ff_hot  Target
==============  ======  =======  ======  ======  =====================
vout_dc (V)     1.199   0.956    0.910   1.442   vdd - 0.6 V at tt
vif_dc (V)      0.628   0.305    0.374   0.957
vsink_min (V)   0.605   0.280    0.347   0.937   at least 0.15 V
gain_sf_db      -0.53   -0.55    -0.66   -0.62   near -0.5 dB
att_2g44_db     55.0    57.4     59.2    52.5
att_4g88_db     63.9    66.0     67.2    61.6
zcm_4g88_ohm    2.84    2.51     2.31    3.22
loss_2m_db      0.043   0.065    0.075   0.027   under 0.1 dB
att_11m_db      1.14    1.64     1.83    0.75
fpole_mhz       20.1    16.3     15.2    25.3    at least 13 MHz
current_ua      99.0    95.2     96.5    101.3   sink, each side
power_mw        0.58    0.41     0.43    0.78    follower branches
==============  ======  =======  ======  ======  =====================

The crossings were run with the same bench, from a configuration that
includes signoff/mixer.toml and adds each crossing as a corner. Their
figures are listed in this table.

=======================================  =======  =========  ==========  =========  ==========
Crossing                                 vif_dc   vsink_min  gain_sf_db  fpole_mhz  att_2g44
=======================================  =======  =========  ==========  =========  ==========
ss devices, low R and C, 1.62 V, 105 C   0.538 V  0.518 V    -0.62       25.5       54.3 dB
ss devices, low R and C, 1.62 V, -40 C   0.460 V  0.441 V    -0.52       27.3       52.4 dB
ff devices, high R and C, 1.62 V, 105 C  0.443 V  0.416 V    -0.65       15.1       58.3 dB
ff devices, high R and C, 1.98 V, -40 C  0.719 V  0.693 V    -0.52       16.1       55.9 dB
ff devices, low R and C, 1.62 V, 105 C   0.608 V  0.588 V    -0.66       25.3       53.5 dB
=======================================  =======  =========  ==========  =========  ==========

The IF common mode (if_p DC) therefore lies between 0.305 V (ss_cold) and
0.957 V (ff_hot) over the corners and the crossings, 0.628 V at tt.
Five mismatch samples at tt (``--samples 5``) gave if_p and if_n within
2.9 mV of each other.

3 Two-tone headroom
===================

The two-tone bench (benches/blocks/ifbuf_twotone.sp) drives the block as
the block bench does, with two differential IF tones at 1.8 and 2.2 MHz
in place of the single tone. Each tone's differential IF amplitude is the
mixer's gain G times 29.9 mV, the gate amplitude of one -30 dBm tone at the
50 ohm port through the input L-section. G is the bench parameter g_db, the
gain from the pair's gates to the IF at that corner with 1.2 kohm loads,
scaled by the ratio of the block's load to a bench copy of the 1.2 kohm
resistor at the same corner. An AC run of the block sets each tone
current, and a first transient corrects it for compression, so that the
last run holds each tone at its amplitude within 0.1 %. The tones are
phased to add in the middle of one 5 us period, after 0.5 us of settling.
The bench prints vsink_min (the least of if_p and if_n over the run), the
IF DC levels, the amplitude of each tone and the larger third-order
product against the tones.

The figures in this table come from ``signoff sim`` of the bench at each
corner, with g_db set by ``--at``, on the schematic. G is 11.5 dB at
ss_cold, 9.4 dB at tt, 6.4 dB at ff_hot and 5.2 dB at the crossing of ff
devices with low R and C at 1.62 V and 105 C. No gain is given at ss_hot
and the other crossings, so they ran at the ss_cold gain, the highest,
as a bound.

========================================  ======  ==========  =========  =========  =======
Corner                                    G (dB)  tone (mV)   IF DC (V)  vsink_min  IM3
========================================  ======  ==========  =========  =========  =======
tt                                        9.4     88.2        0.628      0.539 V    -95 dBc
ss_cold                                   11.5    112.4       0.305      0.193 V    -70 dBc
ss_hot                                    11.5    112.4       0.374      0.262 V    -69 dBc
ff_hot                                    6.4     62.5        0.957      0.895 V    -100 dBc
ss devices, low R and C, 1.62 V, 105 C    11.5    112.4       0.538      0.425 V    -87 dBc
ss devices, low R and C, 1.62 V, -40 C    11.5    112.4       0.460      0.347 V    -87 dBc
ff devices, high R and C, 1.62 V, 105 C   11.5    112.4       0.443      0.330 V    -79 dBc
ff devices, high R and C, 1.98 V, -40 C   11.5    112.4       0.719      0.606 V    -93 dBc
ff devices, low R and C, 1.62 V, 105 C    5.2     54.4        0.608      0.553 V    -99 dBc
========================================  ======  ==========  =========  =========  =======

At ss_cold the sink keeps 0.193 V against its 0.15 V budget; the former
followers (80 um, 250 uA sinks) kept 0.104 V in the same bench and corner,
with the third-order product at -48 dBc.

The load can rise until the sink reaches 0.15 V at ss_cold at the gain
that load gives. A variant of the block with loads of 2.85 um by 9.92 um,
1.27 kohm at tt and 1.41 kohm at ss_cold, and differential MIMs of 24.3 um
to hold the 20 MHz pole, gave vsink_min 0.150 V at ss_cold, with G at
12.0 dB; each further 0.3 um of length takes about 20 mV from the sink.
These figures are from the two-tone deck as signoff sim writes it for
ss_cold, run with the variant netlist in its place (schematic).
That load adds 0.5 dB of gain and leaves no margin, so the loads stay at
1.2 kohm with 43 mV of margin at ss_cold.

4 Design failures
=================

4.1 Operating-point vectors of a DC sweep
-----------------------------------------

The first gm/ID deck read @m.xm1.msky130_fd_pr__nfet_01v8[gm] with let after
the sweep and got one value, the last point. Device quantities are only kept
over a sweep when they are saved, so sizing/gmid.py saves every probe before
the dc command and writes them with wrdata.

4.2 Capacitance signs
---------------------

The BSIM model reports cgs and cgd as transcapacitances of negative sign in
strong inversion, which gave a negative fT. The tables use the magnitude of
cgs + cgd.

4.3 pfet gm/ID is not monotonic
-------------------------------

The pfet_01v8 gm/ID dips and rises again in weak inversion (for example at
L 0.15 um, 27 C), so a look-up over the whole sweep had two answers. lookup()
walks down from the top of the sweep to the first local peak and uses only
that strong-inversion branch. A gm/ID above that peak raises ValueError.

4.4 Follower current over budget
--------------------------------

With 300 uA sinks the former 80 um followers drew 1.24 mW at tt, because the
10 kohm IF load takes about 53 uA of DC from each follower on top of its
sink. The sinks were reduced to 250 uA (W 50 um), which gave 0.30 mA in each
follower and 1.05 mW at tt.

4.5 Sink room under the two-tone IF at ss_cold
----------------------------------------------

With the gain raised to 11.5 dB at ss_cold, a -30 dBm two-tone IF swings
112 mV a side at its peak. The 80 um followers at 0.3 mA sat the IF at
0.212 V there, and the two-tone bench took the sink down to 0.104 V. The
cause is the follower's VGS of 0.75 V at ss_cold on top of the 0.66 V load
drop. The followers were widened to 240 um in 10 um fingers and their
current halved (sinks of 100 uA), which lowers VGS to 0.65 V and gives
0.193 V at the peak with the same filter and about the same follower gain
and rejection.

4.6 Figures outside the sign-off start-up file
----------------------------------------------

The same netlist of the former block, run in ngspice without the start-up
file that signoff writes (which sets ngbehavior=hsa), gave an IF DC of
0.226 V and a sink minimum of 0.201 V at ss_cold, against 0.212 V and
0.187 V under signoff sim. Without that setting the 5 um-fingered followers
take 14 mV less VGS and match fingers of 10 um, which points to the model
bin being chosen by the total width rather than the finger width; fingers
of 10 um give the same VGS either way. The block's earlier table, 0.227 V
and 0.202 V, agrees with the run without that file, so its shift was this
setting rather than the p-well junction model. Every figure in this note
is from signoff sim, and a run by hand needs the same start-up file.

4.7 AC run at two frequencies
-----------------------------

In the two-tone bench, ``ac lin 2`` from 1.8 MHz to 2.2 MHz returned only
the first point, so the second tone's current could not be read. The bench
runs one AC point at each tone instead.
