==========================================================
Well forward bias at power-up and at bias enable, note
==========================================================

1 Failure
=========

With the LO common mode on its pins before the supply, as section 3 of
the datasheet requires, a 20 ns supply ramp from rest forward-biased the
p-wells against their switches by 0.31 to 0.36 V, and iref switched on
over 100 ns with the supply up by the same, against the specification's
0.3 V. Ramps of 10 to 300 ns gave the same, and a 10 ns ramp under the
running LO reached 0.39 to 0.46 V. The figures of the drawing before the
fix are listed in this table (powerup bench of benches/design.toml, core
extracted, run on that drawing).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Case
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 20 ns supply ramp, iref with it
     - 0.338 V
     - 0.315 V
     - 0.308 V
     - 0.362 V
   * - iref on over 100 ns, supply up
     - 0.337 V
     - 0.313 V
     - 0.309 V
     - 0.360 V
   * - 10 ns ramp, LO running at 600 mVpp
     - 0.444 V
     - 0.414 V
     - 0.391 V
     - 0.458 V

No row saw it. The wellbias bench started every case from the operating
point with the bias up, and the start-up bench stepped the LO common mode
up with the supply, which kicked the switch gates and the pair's drains
upward through the couplings.

2 Cause
=======

The bleed diode's current came from xmbm, a copy of iref, so the bleeders
drove their 0.8 mA a side into d_p and d_n within a few ns of iref. The
pair's gates reach vg only through 29 kohm into the 3.2 pF couplings,
about 95 ns, so nothing took that current and d_p and d_n rose to within
a few mV of vdd, with the wells behind them through the well resistors.
When the pair turned on, about 150 ns after the ramp, the sources fell by
1 V within 20 ns, and the wells, 12 kohm on about 0.5 pF, lagged them
until the well junctions clamped.

3 Attempts
==========

1. The bleed diode fed from a replica finger of the pair (5/0.25 um and
   16 times a side's degeneration on the tail, its gate at the gates'
   common mode through 125 kohm from each), so that the bleed stayed half
   of the pair's own current. On the schematic the forward voltage fell
   to 0.09 to 0.13 V, but at ss_cold the bleed diode's 1.46 V of VSG
   leaves vbl at 0.16 V, under the replica's source, so the replica fell
   into triode and lost the bleed. A level shift between them costs a
   branch, which the 10 mW budget does not hold.
2. xmbm's gate taken from iref through 112 kohm and 0.8 pF, about 110 ns
   against the pair gates' 95 ns, with the LO gate resistors at 15 kohm.
   The four corners met the limit with room (0.12 V or less for every
   ramp of 10 to 300 ns, core extracted), but the 300 ns ramp reached
   0.317 V at ss with low passives, 1.62 V, -40 C (core extracted), and
   ramps of 0.6 to 4 us still gave 0.19 to 0.30 V on the schematic, as
   the drawing before the fix did. At the slow corners vg needs about
   1.1 V of supply before it moves, while iref and the bleed diode conduct
   from about 0.9 V, so no delay from iref can order them in a slow ramp.
   A longer delay (140 kohm) took the start-up to 1119 ns at ss_hot (core
   extracted). The 15 kohm LO gate resistors also cost 0.011 dB of the
   model's noise figure at ss_hot.
3. The fix below, with the clamp's pull-up from smaller copies of the
   pmos mirror (2/1 and 8/1 um). The clamp's gate then rose too late in
   600 ns ramps, and the bleed lifted d_p to about 0.86 V before it held
   (0.23 to 0.24 V of forward voltage at ss_cold, schematic).

The attempts ran on a one-case copy of the powerup bench that was not
kept, except where a run of the committed benches is named.

The corrected start-up bench, with the LO common mode static from before
the ramp, starts the switch gates from 0 V under it. Through the former
31 kohm to vlob they settle by 863 to 1095 ns (the drawing before the fix,
schematic), past the 1 us limit at ss_cold and ss_hot.

4 Fix
=====

- Bleed enable. bz is pulled up by xmbi, a quarter copy of the pmos
  mirror (25 uA), and down by xmbsp and xmbsn, whose gates are the pair's.
  While the pair's gates are low, bz is high and xmbc holds xmbm's gate
  at vss, so the bleeders carry nothing. The pmos mirror conducts from a
  lower supply than the bleed diode, so the clamp holds before any bleed
  can flow in a slow ramp.
- Bleed delay. Once released, xmbm's gate follows iref through xrbm
  (56 kohm, res_high_po) onto xcbm (0.8 pF, cap_mim_m3_1), so the bleed
  comes up after the pair carries the tail.
- LO gate resistors. xrlp and xrln fall from 31 to 22 kohm (85 ns on the
  3.9 pF couplings), which brings the start-up back under 1 us. The
  self-test LO at 10 MHz loses 0.15 dB at the gates.
- RF coupling turned over. The sensors and the 22 kohm LO gate resistors
  cost 0.01 dB of the model's noise figure at ss_hot (14.27 dB against
  14.26 dB, extracted core). The RF MIMs had their bottom plate on the
  gate, with about 25 fF of it to the substrate. With the top plate on the
  gate, g_p carries 12 fF to vss where it carried 37 fF, and the model's
  port-to-gate gain at ss_hot rises from 6.19 to 6.25 dB (one model run at
  ss_hot on the extracted core, 14.22 dB of noise figure). The model's
  IIP3 at ss_cold fell from -7.15 to -8.17 dBm (one model run of each
  drawing there, core extracted), almost all of it in the running quad's third-order
  term, which the gates' capacitance does not enter; the transistors'
  two-tone run was not made at ss_cold on either drawing.
- Drawing. xrbm runs straight across the foot above the decoupling MIMs,
  xcbm sits on their vss plate, and xmbm's piece of the tail row's gate
  strap is cut out onto vbm. Each RF MIM's gate comes up to m4 2 um west
  of the plate, with xrg's head beside it.

5 Runs
======

The figures of the fixed drawing at the corners are listed in this table
(powerup bench, ``make powerup``, doc/runs/powerup.txt, core extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Case
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 20 ns supply ramp, iref with it
     - 0.104 V
     - 0.078 V
     - 0.105 V
     - 0.122 V
   * - iref on over 100 ns, supply up
     - 0.002 V
     - 0.003 V
     - 0.001 V
     - 0.001 V
   * - 10 ns ramp, LO running at 600 mVpp
     - 0.192 V
     - 0.157 V
     - 0.181 V
     - 0.212 V
   * - 600 ns ramp
     - 0.136 V
     - 0.249 V
     - 0.066 V
     - 0.046 V
   * - 1 us ramp
     - 0.159 V
     - 0.178 V
     - 0.167 V
     - 0.131 V

At the five crossings of the same run the static cases reach 0.200 V (a
600 ns ramp at ss with low passives, 1.62 V, -40 C), and the ramp under
the running LO 0.280 V at ff with high passives, 1.98 V, -40 C, where the
running well alone peaks at 0.178 V (wellbias bench at that crossing,
doc/runs/crossings.txt, before this fix). Slow ramps still leave the most:
below about 1 V of supply neither the clamp nor the bleed is fully on.

The powerup bench runs the LO's amplitude only under its 10 ns ramp. A
600 ns ramp under the running LO at ss_cold reaches 0.333 V, over the
specification's 0.3 V (a one-case copy of the powerup bench, LO at
600 mVpp, 4 ps step, core extracted, not kept). In that run the bleeders
lift d_p to 0.92 V at 565 ns, before the pair conducts, and when the pair
pulls the drains down the wells lag them, so the LO's coupled swing adds
to the slow-ramp peak at 605 ns. No circuit change is made for it.
Section 3 of the datasheet requires the LO's amplitude to be applied only
once the supply is up and the bias has settled.

The start-up bench settles by 646 to 954 ns at the corners, the last at
ss_hot, and by 605 to 972 ns at the crossings, the last at ff with high
passives, 1.62 V, 105 C; the switch gates settle last but for ss_hot,
where det_n follows them by 4 ns. The model's noise figure at ss_hot is
14.22 dB against 14.26 dB before the fix, and its IIP3 there -8.28 dBm
against -8.41 dBm. The self-test keeps 6.58 mV of margin at ss_hot, and
power at tt is 9.82 mW, 0.05 mW of it the enable's pull-up. The corner figures
come from the signoff run of signoff/mixer.toml in .ci/run on a clean
clone of commit cf62f03, the crossings' from doc/runs/powerup.txt.
