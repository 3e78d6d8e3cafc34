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

Slow and cold: not fixed. A driver that works there needs a bias that does
not rest on the two thresholds fitting under the supply. Two first cuts
were run on the whole mixer (schematic), neither tuned:

- pfet gates AC-coupled from each stage's input and biased from a small
  pfet mirror of a resistor reference: 17 mV of well half swing at
  ss_cold, but 53 mV at tt for 0.33 mA a driver, as the level-shift caps
  load the gates;
- resistor-loaded nfet stages: in one sizing the output stage's gm stays
  within 2.1 to 2.5 mS over ss_cold, tt and ff_hot, but a 0.51 mA driver
  gives 79 mV at 80 degrees of lag at tt, as each stage pulls its output
  up with no more than its bias current.

The bulk step is specified at tt only, and the gain at ss_cold (11.15 dB at
600 mVpp) needs no bulk drive, so the failure costs no row of the
specification. It stands open under the project's row well_swing (well
half swing at 400 mVpp, at least 50 mV at every corner, from the bulkgain
bench), which gives 7.1 mV at ss_cold on the extracted core, since
well_phase_ss_cold judges a phase that the drive does not make there.
