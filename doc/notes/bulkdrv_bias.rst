=======================================
Bulk driver bias over temperature, note
=======================================

1 Failure
=========

The split-gate bulk drivers (Bulk drivers on the specification's devices,
note) take their nfet current from a replica diode, nb, fed from the core's
iref. Two feeds of nb failed before the one now used. Each was sized for
the same current into nb at ss_hot (70 uA, from an operating point) and
run with the same driver on the bulkdrv block bench at 400 mVpp
(``signoff sim signoff/mixer.toml bulkdrv_block --corner NAME --schematic
--samples 0``, crossings from benches/design.toml), with the bias block
replaced in a working copy.

- A fixed current, a plain mirror of iref: the well swing falls from
  133.5 mV at ss_cold to 109.8 mV at ss_hot, and the cold corners take the
  surplus where forward bias is capped (0.208 V at 600 mVpp on the same
  bench at ff with high passives, 1.98 V and -40 C).
- A current that rises with temperature by a res_high_po shunt: a mirror
  of iref pulled 25 uA from a pfet diode (20/0.5 um) with an 80 um
  res_high_po across it, and a pfet mirror fed nb. The swing held from
  92.3 mV at ss_cold to 110.5 mV at ss_hot, but at ss with low passives and
  -40 C it fell to 28.2 mV, under the 50 mV of the well swing row, with the
  drivers at 325 uA.

The swing and the bias block's current are listed in this table for the
three feeds.

==============  =============  ==============  ================  =======================
Corner          Fixed current  Resistor shunt  Widlar, as built  Bias block, Widlar (uA)
==============  =============  ==============  ================  =======================
tt              119.6 mV       101.1 mV        118.3 mV          81.6
ss_cold         133.5 mV       92.3 mV         117.2 mV          67.5
ss_hot          109.8 mV       110.5 mV        110.0 mV          82.1
ss_lowrc_cold   70.7 mV        28.2 mV         74.2 mV           84.9
ff_highrc_cold  232.8 mV       215.1 mV        207.4 mV          65.1
==============  =============  ==============  ================  =======================

2 Causes
========

At a fixed current the drivers' gm falls with mobility as the temperature
rises, so a driver sized for ss_hot couples more at the cold corners.

The shunt form takes its temperature slope from the resistor's share of
the reference, VSG/R, which must be large for a useful slope: about two
thirds of the 25 uA at ss_cold (operating point of the bias alone,
schematic). Its current then moves with R the wrong
way. At low passives the resistor takes most of the reference and the
drivers lose current exactly where their resistor-set lead already costs
gain, since the gate corners rise as R falls.

3 Fix
=====

nb is fed from a Widlar cell: xmw, four iref units in width with its
gate on iref, works into a 12.9 kohm res_high_po, so its current is the
difference between the iref diode's VGS and its own, over R. xmw sits in
weak inversion at about 12 uA, so the difference rises with temperature,
and the current goes as 1/R, so it rises at low passives. No loop closes:
the cell follows iref from power-up and needs no start-up circuit, and
the loop-gain bench has no bias loop to break. A pfet mirror of 1 to 6 at
L 1 um turns the current into nb. The resistor was sized at ss_hot for
70 uA into nb.

With it the well swing moves by 6 % from ss_cold to ss_hot and the low
passives keep 74.2 mV (table above). From an operating point of the same
circuit (schematic, no LO), a stage 2 nfet carries 148 uA at ss_cold and
203 uA at ss_hot, and its gm plus the pfet's falls from 4.40 to 4.10 mS,
7 %; at tt from -40 to 105 C it falls from 5.17 to 4.65 mS, 10 %.
