=======================================
Bulk drive at the corner extremes, note
=======================================

1 Failures
==========

Two failures of the bulk drivers lie at the ends of the corner range, one
at each end.

- Slow and cold: the drivers barely move the wells. The bulkdrv block
  bench at ss_cold gives a well half swing of 4.8 mV at 400 mVpp, against
  114.5 mV at tt, and both drivers together draw 54 uA, against 1087 uA at
  tt (``signoff sim signoff/mixer.toml bulkdrv_block --corner NAME``,
  schematic). The row well_phase_ss_cold is met, at 11.9 degrees, but on
  that residue of a few millivolts. The former driver was the
  same: 5 mV at ss_cold in a transient of the whole mixer at 400 mVpp
  (schematic).
- Fast, 1.98 V, -40 C with high passives (the crossing ff_highrc_cold):
  with the well drive raised for the 40 um switches, the peak p-well
  forward voltage reached 0.277 V at 600 mVpp with RF at -20 dBm, over the
  plan's budget of 0.25 V and 23 mV under the specification's limit of
  0.3 V (``signoff sim benches/design.toml wellbias --corner
  ff_highrc_cold``, schematic). The former driver gave 0.274 V at the
  same crossing, there with bulk_en falling.

2 Causes
========

Slow and cold: each stage is a self-biased CMOS inverter, which conducts
only while the two thresholds sum to less than the supply. At ss, 1.62 V
and -40 C the stage devices have thresholds of 0.78 V (nfet) and 0.92 V
(pfet) at their bias, 1.70 V together, so each inverter idles in weak
inversion at 9 uA (stage 1) and 12 uA (stage 2), and its gain at 2.44 GHz
is below one. These figures are from an operating point of the whole
mixer (schematic). A DC sweep of single devices at ss and -40 C, with the
gate and drain at 0.81 V, found no nfet_01v8 or pfet_01v8 size whose two
thresholds sum under 1.56 V (nfet 0.70 V at L 0.5 um, pfet 0.86 V at W
1 um).

Fast and cold: there the drive is strongest and nearly in phase, with a
well half swing of 0.306 V at 600 mVpp on the block bench (0.162 V at tt).
The junction's nonlinear charge then pumps the well DC up: in a transient
of the whole mixer at that crossing (600 mVpp, RF at -20 dBm, schematic)
the well DC sat 19 mV above the mean of the lower of the two switch
sources.

3 Fixes
=======

Fast and cold: a 240 kohm res_high_po from each well to vss, against the
two 24 kohm resistors to the sources, holds the well DC 4.7 % under the
source common mode, about 35 mV at tt, as a ratio of like resistors. The
same crossing then gives 0.239 V (same command). The offset costs 0.04 dB
of bulk step at tt (1.52 dB without it, 1.48 dB with it, bulkgain bench,
schematic). The step of bulk_en falling, which the larger output cap
raises, is spread over about 12 ns by a 50 kohm, 200 fF filter on the
driver's enable, against a well time constant of about 3 ns.

Slow and cold: fixed by low-threshold devices. Two first cuts kept the
1.8 V devices and changed the bias, and were run on the whole mixer
(schematic), neither tuned:

- pfet gates AC-coupled from each stage's input and biased from a small
  pfet mirror of a resistor reference: 17 mV of well half swing at
  ss_cold, but 53 mV at tt for 0.33 mA a driver, as the level-shift caps
  load the gates;
- resistor-loaded nfet stages: in one sizing the output stage's gm stays
  within 2.1 to 2.5 mS over ss_cold, tt and ff_hot, but a 0.51 mA driver
  gives 79 mV at 80 degrees of lag at tt, as each stage pulls its output
  up with no more than its bias current.

The third keeps the self-biased inverters and makes their four devices
nfet_01v8_lvt and pfet_01v8_lvt, the pfets at 0.35 um, their least length,
at the same widths. Their thresholds fit under 1.62 V at -40 C with room to
spare. On the bulkdrv block bench at 400 mVpp (schematic) the well half
swing at ss_cold rose from 6.7 mV to 145 mV, and the two drivers draw
2.27 mA at tt against 1.07 mA before. Widths of 0.7 and 0.5 times gave 91
and 52 mV at ss_cold with more lag, so the widths were kept.

On the whole mixer the well then lagged its LO phase by 60 degrees at
ss_cold and 63 at ss_hot (bulkgain bench, extracted core), over the 45
degrees of the row well_phase_ss_cold: the stages' lead, set for the
weaker 1.8 V devices, no longer matched them. The block bench showed that
the stages' feedback resistors move both ends of the corner range
together, with about 45 degrees between tt and ss_cold; halving xrf2
(0.35 x 1.39 um) moved the block bench's ss_cold from -33.8 to -16.7
degrees and its tt from +13.2 to +28.7 degrees.

With the low-vt stages and the halved xrf2 the whole mixer gives, at
400 mVpp (one run of bulkgain and stability at each corner, signoff sim,
extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Well half swing (mV)
     - Well phase (deg)
     - Bulk step (dB)
     - Loop margin (deg)
   * - tt
     - 129.4
     - 4.1
     - 1.50
     - 65.5
   * - ss_cold
     - 83.8
     - -42.1
     - 0.82
     - 62.5
   * - ss_hot
     - 87.3
     - -46.1
     - 1.01
     - 63.8
   * - ff_hot
     - 93.2
     - 30.2
     - 1.02
     - 71.1

The well swing now holds at every corner. The phase at ss_cold keeps only
2.9 degrees of the 45 allowed, and the loops' least margin is 2.5 degrees
over 60. The drivers add about 2 mW at tt.

4 Drivers rebuilt on the specification's devices
================================================

The low-threshold devices of section 3 are outside the specification's
device set, and those drivers drew 2.29 mA at tt (bulkdrv block bench,
400 mVpp, schematic). The drivers are now split-gate inverters of
nfet_01v8 and pfet_01v8 whose nfets carry a multiple of a bias current
mirrored from iref, so they conduct at ss_cold without the thresholds
summing under the supply. The design and its runs are in the note Bulk
drivers on the specification's devices, and the choice of its bias in
the note Bulk driver bias over temperature. On the whole mixer at 400 mVpp
(bulkgain, schematic) the well now swings 117.5 mV at 20.9 degrees of lag
at ss_cold and 118.5 mV at 4.0 degrees at tt. At ff with high passives,
1.98 V and -40 C the wellbias bench gives 0.205 V (schematic), with the
well pull-down of section 3 kept and the enable filter lengthened to
about 43 ns.
