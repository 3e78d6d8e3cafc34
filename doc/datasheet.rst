======================================
bagwell-quad 2.44 GHz mixer, datasheet
======================================

1 Description
=============

bagwell-quad is a double-balanced Gilbert downconversion mixer for a
2.44 GHz low-IF receiver on SKY130. It runs from 1.62 to 1.98 V and from
-40 to 105 C. It carries a self-test path that a production tester drives
at 10 MHz through a synthesisable sequencer.

The switching quad uses synchronous body bias. Each LO phase owns one
p-well, isolated in its own deep n-well. A bulk driver, an AC-coupled
inverter copy of that LO phase, drives the p-well through a MIM. A switch's
threshold therefore falls while it conducts and rises while it is off.
Overlap shrinks, and the gain rises at small LO swing. The bulk drive is
enabled by bulk_en.

The transconductor bleeds half of each side's current from vdd into the
switch sources through pfet mirrors of iref, so the switches carry 0.8 mA
a side against the pair's 1.6 mA. The switches' flicker, which sets most of
the noise at the 2 MHz IF, falls with their current, while the pair, 34 ohm
degenerated, keeps its gm and its linearity.

The LO is AC-coupled to the switch gates. The gates rest at a bias vlob
that one replica stack sets together with the transconductor's gate bias.
The tail, the pair and the switches thus keep their saturation margins as
the corner moves, and the LO's common mode is free within a static range.

The self-test path is an envelope detector with a replica threshold and a
StrongARM comparator. The detector is held at rest while det_en is low. The
sequencer selftest_seq releases it, strobes the comparator and reports two
reads, one with the bulk drive on and one with it off.

The blocks and their nets are shown in this diagram. The L-section and the
IF loads belong to the bench, not to the IP.

.. code-block:: text

       RF port, 50 ohm differential        LO, 50 ohm a side
                  |                          |            |
       L-section a side (bench)        3.9 pF MIMs   bulkdrv x2 <--- bulk_en
                  |                          |            |   0.36 pF MIM to
   +--------------v--------------------------v------------v----+  each p-well
   |  gm, 3.2 pF MIMs, pair 80/0.25 um, 34 ohm, 3.2 mA tail    |
   |  pfet bleeders, 0.8 mA a side into d_p/d_n                |
   |      d_p/d_n ---> quad, 4 x 96/0.15 um, 2 deep n-wells    |<--- iref
   |  replica stack, vg and vlob; drvbias, nb           core   |---> pw_p/pw_n
   +------------------------------+----------------------------+     to wells
                                  | out_p/out_n
   ifbuf, 0.6 kohm loads, 42 MHz MIM filter, followers in deep n-well
                                  |
                                  +---> if_p/if_n (1 pF || 10 kohm a side, bench)
                                  |
   envdet (ith, det_en) ---> det_p/det_n ---> strongarm (cmp_clk) ---> cmp_q
        ^                                          ^                     |
        | det_en                                   | cmp_clk             |
   selftest_seq (4 MHz clk, tester handshake) -----+                     |
        |   ^                                                            |
        |   +------------------------------------------------------------+
        +---> bulk_en

The blocks are listed in this table, one hand-written file each.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - File
     - Block
   * - ip/gm.sp
     - Transconductor. 3.2 pF input coupling a side with its top plate on
       the gate, 25 kohm gate bias, pair of 80/0.25 um with 34 ohm of
       degeneration a side on a 3.2 mA tail of 32 reference units, pfet
       bleeders of 64/0.5 um carrying 0.8 mA a side into d_p and d_n, whose
       bias is held off until the pair's gates conduct and then follows
       iref through 56 kohm and 0.8 pF, and the replica stack that gives
       the pair's gate bias vg and the switch-gate bias vlob.
   * - ip/quad.sp
     - Four switches of 96/0.15 um, one p-well for each LO phase. The LO
       is coupled by 3.9 pF a side, and each gate rests at vlob through
       22 kohm.
   * - ip/bulkdrv.sp
     - Bulk driver of one p-well. Two inverters whose nfet and pfet gates
       are AC-coupled apart, each nfet biased from nb and each pfet from its
       own output, the last parked high while en is low (en through a
       43 ns filter), 0.36 pF into the well, and a 240 kohm well pull-down.
   * - ip/drvbias.sp
     - The drivers' bias. A Widlar mirror of iref, whose current rises with
       temperature and at low resistance, into a replica of one driver
       nfet finger, which gives nb.
   * - ip/core.sp
     - gm, quad, both bulk drivers and their bias, the drawn cell.
   * - ip/wells.sp
     - The p-well and deep n-well junctions of the drawn core with the deep
       n-well's tie to vdd, written by layout/core.py.
   * - ip/ifbuf.sp
     - IF buffer. 0.6 kohm loads, a MIM filter for a 42 MHz pole, and
       followers of 240/0.15 um, each in its own deep n-well with its body
       at its source.
   * - ip/envdet.sp
     - Envelope detector. Three-pole IF low-pass, re-bias near 0.72 vdd,
       follower full-wave rectifier and replica with the threshold ith x
       rth, and hold switches on det_en.
   * - ip/strongarm.sp
     - pfet-input StrongARM latch with an SR output latch.
   * - ip/mixer.sp
     - The top level, with the core, wells, ifbuf, envdet and strongarm.
   * - ip/models/junctions.spice
     - The kit's p-well to deep n-well junction less its series
       resistance, written by ip/models/make_junctions.py.
   * - rtl/selftest_seq.sv
     - Self-test sequencer in synthesisable SystemVerilog.
   * - layout/core.py
     - The drawing of the core.

The devices were sized from gm/ID tables of the kit's 1.8 V transistors,
shown in this figure.

.. figure:: plots/gmid.png

   gm/ID of nfet_01v8 and pfet_01v8 at L 0.15, 0.5 and 1 um and at -40, 27
   and 105 C, from ``make tables`` (sizing/gmid.py). Single-device DC
   sweeps in ngspice at tt, VDS 0.3 V, no circuit.

2 Pins
======

2.1 Mixer
---------

The pins of the mixer subcircuit are listed in this table, in the order of
the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 14 12 32 42

   * - Pin
     - Direction
     - Level
     - Function
   * - rf_p, rf_n
     - input
     - RF, AC-coupled inside by 3.2 pF a side
     - RF input to the transconductor's gates. The source sets the pins'
       DC, 0 V in the benches.
   * - lo_p, lo_n
     - input
     - sine, 600 mVpp differential EMF, static common mode 0.3 to 1.3 V
     - LO input. Each pin is coupled by 3.9 pF to its pair of switch gates
       and drives the bulk driver of its own p-well.
   * - if_p, if_n
     - output
     - follower outputs, DC 0.369 to 1.011 V over the corners
     - IF output, for 1 pF in parallel with 10 kohm a side.
   * - iref
     - input
     - 100 uA into the pin, at the reference diode's gate voltage
     - Bias reference. The pin is the gate and drain of the reference
       nfet, which the tail, the replica stack, the IF sinks and the
       detector mirror.
   * - bulk_en
     - input
     - CMOS, 0 or vdd
     - Bulk drive on while high. While low the drivers are parked and the
       wells sit at their DC. Each driver filters it over about 43 ns.
   * - ith
     - input
     - 1.65 uA into the pin, near 0.72 vdd
     - Self-test threshold. The current flows through the 16.5 kohm
       threshold resistor and lifts the replica 27 mV at tt.
   * - cmp_clk
     - input
     - CMOS, 0 or vdd
     - Comparator strobe. The comparator decides on the rising edge and
       resets while the strobe is low, drawing only leakage.
   * - cmp_q
     - output
     - CMOS, 0 or vdd
     - Comparator output from the SR latch, high when det_p was above
       det_n at the last rising strobe, held between strobes.
   * - det_en
     - input
     - CMOS, 0 or vdd
     - Detector release. While low the detector is held at its resting
       levels with its bias on.
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - Supply of every block, and the deep n-wells' tie.
   * - vss
     - ground
     - 0 V
     - Ground and substrate.

2.2 Sequencer
-------------

The pins of selftest_seq are listed in this table. Its levels are CMOS at
the logic supply, 0 and vdd in the self-test decks.

.. list-table::
   :header-rows: 1
   :widths: 14 12 20 54

   * - Pin
     - Direction
     - From or to
     - Function
   * - clk
     - input
     - tester
     - Strobe clock, 4 MHz.
   * - rst_n
     - input
     - tester
     - Reset, active low, asynchronous. It acts at once and is released on
       clk.
   * - start
     - input
     - tester
     - A rising edge starts a test. It is synchronised to clk.
   * - stable
     - input
     - tester
     - High while the LO and the tone are stable. It is synchronised to clk
       and must stay high until done.
   * - bulk_en_pin
     - input
     - system
     - Bulk drive in normal operation, passed to bulk_en whenever no test
       runs.
   * - cmp_q
     - input
     - mixer cmp_q
     - Comparator output, sampled half a period after each strobe rises.
   * - bulk_en
     - output
     - mixer bulk_en
     - Bulk drive. High from the start of a test until the first read is
       over, then low until done, otherwise bulk_en_pin.
   * - det_en
     - output
     - mixer det_en
     - Detector release, high from the tester's stable until done.
   * - cmp_clk
     - output
     - mixer cmp_clk
     - Comparator strobes, clk gated by an enable that changes only while
       clk is low.
   * - lo_req
     - output
     - tester
     - Request for the 10 MHz LO, high from the start until done.
   * - tone_req
     - output
     - tester
     - Request for the 11 MHz tone, high from the start until done.
   * - done
     - output
     - tester
     - High when a test has ended, until the next start.
   * - pass_on
     - output
     - tester
     - 1 when all four strobes of the read with the bulk drive on gave
       cmp_q high. Valid with done.
   * - pass_off
     - output
     - tester
     - The same for the read with the bulk drive off.

3 Operating conditions
======================

The conditions under which the mixer is specified and run are listed in
this table. The typical values are those of the benches. The RF port, the
LO sources, the bias currents and the IF load are the benches' own, in the
fixture that every deck includes.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 30

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Supply, vdd
     - 1.62
     - 1.8
     - 1.98
     - V
     - the specification's corners
   * - Temperature
     - -40
     - 27
     - 105
     - C
     - the specification's corners
   * - LO frequency
     -
     - 2.44
     -
     - GHz
     -
   * - LO level, differential EMF, 50 ohm a side
     -
     - 600
     -
     - mVpp
     - 400 mVpp for the bulk-drive step
   * - LO common mode, static
     - 0.3
     - 1.25
     - 1.3
     - V
     - rows gain_lo_cm and pwell_forward_lo_cm
   * - LO common-mode slew
     -
     -
     - 0.3
     - V/us
     - design review findings, case B1
   * - IF frequency
     -
     - 2
     -
     - MHz
     - the specification's noise row
   * - iref, into the pin
     -
     - 100
     -
     - uA
     -
   * - ith, into the pin
     -
     - 1.65
     -
     - uA
     -
   * - IF load, each output to ground
     -
     - 1 pF || 10 kohm
     -
     -
     -
   * - IF common mode, if_p DC
     - 0.369
     - 0.687
     - 1.011
     - V
     - IF buffer block bench at ss_cold, tt and ff_hot, schematic (IF
       buffer and gm/ID tables, section 2)

The LO's common mode must be present from power-up and move no faster than
0.3 V/us. A step of it reaches the switch gates almost whole through the
coupling and decays in about 0.09 us, so the LO is started and stopped by
its amplitude alone. Apply the LO's amplitude only once the supply is up
and the bias has settled. Supply ramps of a few hundred nanoseconds under
the running LO fail the forward-voltage limit at the slow cold corners.

The start-up row and the power-up cases of the forward-voltage rows bring
the bias up with a 20 ns supply ramp from rest, iref ramping with it, and
the forward-voltage rows also switch iref on over 100 ns with the supply
up. In each the LO common mode is on its pins from the start, and the
run starts from the operating point with the supply or iref at zero.

The RF port is driven in the benches as a 50 ohm differential source, two
antiphase halves of 25 ohm. Each half reaches its pin through one
L-section, whose elements are listed in this table. The L-section is not
part of the IP.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Element, each half
     - Value
     - Note
   * - Series inductor
     - 4.0 nH
     - from the source resistor toward the pin
   * - Its series resistance
     - 6.13 ohm
     - a Q of 10 at 2.44 GHz
   * - Shunt capacitor, pin to ground
     - 0.75 pF
     -

The control pins bulk_en, det_en and cmp_clk are driven in the benches
through 1 kohm with 2 ns edges.

4 Performance
=============

4.1 Figures
-----------

Every row of the specification and the project's own rows are judged in one
sign-off run of the mixer at the four corners of the specification, tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V,
105 C, high passives) and ff_hot (1.98 V, 105 C, low passives), with the
core extracted from its drawing and the other blocks from their schematics.
A row whose source is the model comes from the Python model of section 6,
whose block runs use the same netlists at the same corner. The noise figure
is an estimate from .noise at frozen LO phases.

.. include:: performance.rst

The rows not met are listed in the project's pending list with their
reasons. The noise figure misses its limit at ss_hot alone, where the
switches' flicker at the 2 MHz IF is half of the output noise; the bled
transconductor took 2.8 dB off it there, and the three changes tried on
the remaining gap each cost IIP3 or the bulk step (Noise figure at the hot
corners, note).

4.2 Power
---------

The tail's 3.2 mA reaches the supply half through the bleeders and half
through the switches and the IF loads; the bulk drivers and their bias are
the other large branch. The power bench moves each device's supply pin onto
a sensed branch in a copy of the netlist and checks that the branches add
up to the supply's current within 0.5 %.

.. include:: power.rst

4.3 Curves
----------

The gain against the LO level, with the bulk drive on and off, is shown in
this figure. The step that the bulk drive gives grows as the LO falls,
which is the reason for the design.

.. figure:: plots/gain_vs_lo_tt.png

   Zero-IF gain from the gates to the IF against the differential LO
   level, bulk drive on and off, at tt, from ``make plots-design``
   (docgen/plot_gain_lo.py, the bulkgain deck swept as the bench
   gain_lo), core extracted. The figures are in doc/runs/gain_vs_lo_tt.txt.
   Made on the design before the bled transconductor and the present bulk
   drivers, and not rerun.

The LO pin, a switch gate and its p-well over a few LO periods are shown in
this figure.

.. figure:: plots/well_lo_tt.png

   lo_p, the gate of the lo_p switches and their p-well at 400 mVpp with
   the bulk drive on, at tt, from ``make plots-design``
   (docgen/plot_well.py, deck benches/well_lo.sp), core extracted.
   Made on the design before the bled transconductor and the present bulk
   drivers, and not rerun.

The return loss of the RF port through the bench's L-section is shown in
this figure. The L-section steps the source's voltage up into the nearly
capacitive gates rather than matching the port, so most of the power is
reflected.

.. figure:: plots/s11_tt.png

   Differential return loss at the RF port from .ac, LO static at its
   common mode, at tt, from ``make s11`` (docgen/plot_s11.py, deck
   benches/s11.sp), core extracted: -4.20 dB at 2.44 GHz, -4.80 dB at
   best near 2.61 GHz.

The model's noise figure and the gain of the model and of the transistors
at each corner are shown in this figure.

.. figure:: plots/nf_gain_corners.png

   DSB noise figure at the 2 MHz IF (model) and gain at 600 mVpp LO
   (transistors and model) at the four corners, from ``make datasheet``
   (docgen/plot_corners.py) on the figures of the sign-off run of
   section 4.1, extracted core.

4.4 Crossings
-------------

The crossings of process, passives, supply and temperature were run
outside the sign-off, with the core extracted. The model's worst figures
at the crossings, from ``make model-crossings`` (recorded in
doc/runs/model_crossings.txt), are those of the landed core; the model was
not rerun at the crossings on this design. They are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Row
     - Worst, landed core
     - Crossing
   * - iip3
     - -8.66 dBm
     - ff, high passives, 1.98 V, -40 C
   * - model_gain
     - -0.19 dB
     - ff, high passives, 1.98 V, 105 C
   * - nf_dsb
     - 17.07 dB
     - ss, low passives, 1.62 V, 105 C

The transistor rows at the crossings come from ``signoff sim
benches/design.toml`` with each block's shortest bench. On the bled design
headroom, ifbuf_twotone and envdet_block ran at all five crossings, and
wellbias, gain, selftest and bulkgain at the crossing where each was worst
before; stability keeps the landed core's figure (doc/runs/crossings.txt).
The bleed enable, the 22 kohm LO gate resistors and the RF MIMs with
their top plates on the gates came after those runs. On them only ``make powerup`` ran at the crossings (doc/runs/powerup.txt),
with the forward voltage as the bias comes up and the start-up bench. The
worst figures are listed in this table; "bled" is the design before the
bleed enable.

.. list-table::
   :header-rows: 1
   :widths: 30 20 40 10

   * - Row
     - Worst
     - Crossing
     - Design
   * - gain_lo600
     - 4.65 dB (5 limit)
     - ff, low passives, 1.62 V, 105 C
     - bled
   * - pwell_forward, running
     - 0.178 V
     - ff, high passives, 1.98 V, -40 C
     - bled
   * - pwell_forward, bias coming up
     - 0.280 V (10 ns ramp under the running LO)
     - ff, high passives, 1.98 V, -40 C
     - this
   * - headroom
     - 39.7 mV (50 limit)
     - ss, low passives, 1.62 V, 105 C
     - bled
   * - selftest_margin
     - 5.62 mV
     - ss, low passives, 1.62 V, -40 C
     - bled
   * - well_swing
     - 53.3 mV
     - ss, low passives, 1.62 V, -40 C
     - bled
   * - ifbuf_sink_twotone
     - 0.380 V
     - ss, low passives, 1.62 V, -40 C
     - bled
   * - stability
     - 63.8 deg
     - ss, low passives, 1.62 V, -40 C
     - landed
   * - startup
     - 972 ns
     - ff, high passives, 1.62 V, 105 C
     - this

The two misses, gain at the low-passive hot crossing and the pair's
headroom at the low-passive hot crossings, stand in the pending list with
their causes.

5 Self-test procedure
=====================

5.1 Levels
----------

A tester runs the self-test twice, once at the nominal tone and once 10 dB
below. Its levels are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Signal
     - Level
     - Note
   * - LO at lo_p, lo_n
     - 10 MHz, 600 mVpp differential EMF, 50 ohm a side
     - common mode as in section 3
   * - Nominal tone at the RF port
     - 11 MHz, 50 mV EMF a half, -16.0 dBm
     - must pass both reads
   * - Low tone at the RF port
     - 11 MHz, 15.8 mV EMF a half, -26.0 dBm
     - 10 dB below, must fail both reads
   * - ith, iref
     - 1.65 uA and 100 uA into the pins
     - as in normal operation
   * - clk of selftest_seq
     - 4 MHz
     - strobe clock

The mixer converts the tone to a 1 MHz IF. The detector compares the IF's
envelope with its replica threshold and the comparator reads the sign of
det_p - det_n at each strobe.

5.2 Handshake
-------------

A test runs in this order.

1. The tester raises start. Within three clk periods selftest_seq raises
   lo_req and tone_req and takes bulk_en high, whatever bulk_en_pin is.
2. The tester applies the LO and the tone and raises stable when both are
   steady.
3. Two to three periods after stable rises, selftest_seq raises det_en and
   the detector is released.
4. After 28 periods of settling, selftest_seq gives four strobes on
   cmp_clk at 4 MHz, the read with the bulk drive on.
5. selftest_seq takes bulk_en low, waits 28 periods again and gives four
   more strobes, the read with the bulk drive off.
6. selftest_seq raises done with pass_on and pass_off, lowers det_en,
   lo_req and tone_req, and hands bulk_en back to bulk_en_pin.
7. The tester reads pass_on and pass_off and may then drop stable and
   remove the LO and the tone.

The timing counted from the clock edge that raises det_en is listed in
this table, from the sequencer's RTL at a 250 ns clk period.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Event
     - Periods
     - Time (us)
   * - det_en rises, the detector is released
     - 0
     - 0
   * - strobes of the first read rise, bulk drive on
     - 28, 29, 30, 31
     - 7.00 to 7.75
   * - bulk_en falls
     - 32
     - 8.00
   * - strobes of the second read rise, bulk drive off
     - 60, 61, 62, 63
     - 15.00 to 15.75
   * - done rises with pass_on and pass_off, det_en falls, bulk_en is
       handed back
     - 65
     - 16.25

Each strobe is high for half a period. selftest_seq samples cmp_q at the
falling edge of clk in the strobe's period, half a period after the strobe
rose. A read passes only when all four of its strobes give cmp_q high.

5.3 Pass and fail
-----------------

The part passes the self-test only when the nominal tone gives pass_on 1
and pass_off 1 and the low tone gives pass_on 0 and pass_off 0. Any other
result fails the part. The low tone shows that the detector's threshold
lies between the two levels, so a pass says that the mixer converts in
both bulk settings. The bulk drivers reject the 10 MHz LO, so the wells do
not swing in either read, and the self-test does not test the bulk drive.

A read in which some strobes but not all give cmp_q high reports 0 at
selftest_seq, the same as a read that fails cleanly. The benches count such
a split read against the case; the sequencer alone cannot tell it apart.

The self-test as the sequencer runs it at tt is shown in this figure.

.. figure:: plots/selftest_tt.png

   det_p - det_n, cmp_q and the sequencer's det_en, bulk_en, cmp_clk and
   done at tt, the nominal tone and the tone 10 dB below as two tests of
   selftest_seq in one transient, 20 us apart. From ``make plots``
   (docgen/plot_selftest.py), selftest deck with selftest_seq in Icarus
   through ngspice's d_cosim, core extracted from its drawing and ifbuf,
   envdet and strongarm from their schematics.
   Made on the design before the bled transconductor and the present bulk
   drivers, and not rerun.

5.4 Time-out and loss of stable
-------------------------------

If stable does not rise within 200 periods (50 us) of the start,
selftest_seq ends the test with done high and both reads failed, drops its
requests and hands bulk_en back. If stable falls after det_en has risen,
selftest_seq ends the test the same way two to three periods later, with
det_en low. A silent tester or comparator thus never hangs the sequencer.
A new test starts only on a new rising edge of start, and start is ignored
while a test runs. A reset ends any test at once, with bulk_en following
bulk_en_pin.

5.5 Cases that must fail
------------------------

Two faults of the test set-up must make the self-test fail, and the
project's rows hold both at every corner. They are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Set-up
     - Expected reads
   * - LO stopped
     - both LO pins at their common mode with no swing, nominal tone
     - both reads fail (row selftest_lo_stuck)
   * - Tone lost at the bulk_en edge
     - nominal tone stopped within 20 ns of bulk_en falling
     - first read passes, second fails (row selftest_lost_tone)

With the LO stopped, every switch gate rests at its bias and the balanced
quad passes almost none of the tone to the IF. The lost tone shows that the
second wait lets the detector fall from a pass.

6 Model
=======

The Python model computes the mixer's gain, its input intercept, its DSB
noise figure at the 2 MHz IF and its flicker corner from block runs of the
mixer in ngspice, at the corner that the sign-off sets and on the cells
that it hands over (the core extracted). The block runs are listed in this
table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - What the model takes from it
   * - Operating point
     - rest levels of the quad's outputs and the gates
   * - Switching transients, 2.44 GHz LO at 600 mVpp
     - the switching function over four LO periods of 64 steps after
       40 ns, from a small gate offset of each sign with the outputs held,
       and the IF transimpedance of the loads with the running quad, from
       the held outputs moved apart
   * - DC sweeps with the quad frozen on
     - linear and third-order terms of the transconductor, of the quad into
       its loads and of the IF buffer alone
   * - AC runs of the quad at each frozen phase
     - the share of the pair's 2.44 GHz current that reaches the outputs,
       against the share of a slow current
   * - AC and noise runs of the port at 2.44 GHz
     - the L-section's transfer to the gates and the gates' own noise
   * - Noise runs at 32 frozen LO phases at 2 MHz
     - white and flicker noise of every device at the IF, with the signs of
       the largest flicker transfers from AC injection
   * - Running-quad transients at two RF levels
     - the third-order term of the quad's conversion as it commutates, where
       the RF current divides between the switches and the capacitance at
       d_p, d_n
   * - Running-quad transients with a small DC step on one switch gate
     - each switch's gate-offset transfer to the IF, which weights the
       switches' flicker (the direct term and the charge on d_p, d_n)
   * - Zero-IF transient of the whole mixer
     - the transistors' gain at the same corner, for the model_gain row

The gain is the transconductance times the switching function's
fundamental times the IF transimpedance times the buffer's gain. The
intercept cascades the stages' third-order terms and is referred to the
50 ohm port through the L-section.

The noise figure is an estimate. ngspice has no periodic noise analysis,
so the model runs a stationary noise analysis of the circuit frozen at each
of 32 LO phases. White noise is folded as the average of its output over
the phases. Flicker noise is taken through the average of its signed
transfer, scaled for the switches by their running gate-offset transfer
against the frozen one. The wells are frozen with the rest of the phase.
Each run prints the output noise split by source class (the 50 ohm
source, the L-section's loss, the pair and its degeneration, the
bleeders, the switches' flicker and white noise, the wells and drivers,
the loads and followers), as the noise-figure note tabulates it.

7 Sequencer implementation
==========================

selftest_seq is taken through the stock flow by flow/seqflow.sh on the
sky130hd platform. Synthesis reads the SystemVerilog through slang. The
flow repairs timing at a slow corner (ss, 1.60 V, 100 C) and a fast corner
(ff, 1.95 V, -40 C), at 30 % core utilisation. The script then times the
routed design at each corner alone in OpenROAD on the flow's parasitics,
with a 5 % derate early and late. The clock is 4 MHz with 0.5 ns of setup
and 0.1 ns of hold uncertainty. The tester's inputs are asynchronous and
are bounded only, and the comparator's output is constrained from the
strobe's rising edge.

The figures of the implementation are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Slow
     - Fast
     - Limit
     - Row
   * - setup slack (ns)
     - 8.54
     - 9.54
     - at least 0
     - seq_setup
   * - hold slack (ns)
     - 0.58
     - 0.11
     - at least 0
     - seq_hold
   * - routing violations
     - 0
     -
     - 0
     - seq_route
   * - cells, fill and taps included
     - 621
     -
     -
     -
   * - failed checks of the Icarus bench
     - 0
     -
     - 0
     - seq_bench
   * - unknown outputs after reset
     - 0
     -
     - 0
     - seq_reset

These figures come from the sign-off run of section 4.1, whose seqflow and
seqsim benches run flow/seqflow.sh and benches/seqsim.sh once. The worst
setup path is set by the 10 ns bound on the asynchronous inputs, not by
the logic; the hold figure at the fast corner is the flow's 0.1 ns hold
margin. The check that the strobe's enable changes only while clk is low
is not timed: OpenSTA infers no clock-gating check on that AND gate, and
the fast corner's report shows the enable changing 0.29 ns after clk falls
at the gate.

8 Layout
========

The core, with the transconductor, the quad, both bulk drivers and their
bias, is drawn by layout/core.py. It measures 150.9 x 223.7 um
(33,748 um2), most of it MIM. Each LO phase's switches sit in a deep n-well
of 17.77 x 11.98 um around a p-well of 15.57 x 9.78 um, either side of the
quad's axis; the bleeders stand beside the pair, common-centroid about the
same axis. The
IF buffer, the detector and the comparator are not drawn.

The drawn core is DRC clean in the kit's KLayout deck and in Magic's
rules, matches its schematic in LVS, and holds 2,479 fF of extracted
wiring (Drawn core layout, note, section 4). Every row of section 4 that
includes the core runs on its extraction.

.. figure:: plots/core_layout.png

   The drawn core, from ``make layout`` (layout/core.py). Drawing only,
   no run.

9 What is not measured
======================

These are not measured, or not run, on this IP.

- Noise from a periodic analysis. The noise figure is the model's
  frozen-phase estimate.
- The LO port's return loss and input impedance.
- ESD. The IP has no pads or protection.
- An I/Q pair. The IP is one mixer, and the matching of two is not run.
- The model at the crossings, and stability and most of the crossing
  runs, on this design (section 4.4). Only the power-up record and the
  start-up bench ran at the crossings on it.
- A loop through the drivers' shared bias nb, which the loop-gain bench
  does not break (design review D7).
- The IF buffer, detector and comparator as drawn. Their figures are from
  their schematics, and the followers' deep n-well ties are estimates.
- A moving LO common mode. The benches hold it static, and the slew limit
  of section 3 rests on the coupling's time constant.
- Mismatch beyond tt, and the LO-stopped case with mismatch. The
  comparator's own offset is a hand estimate of 0.6 mV sigma, not a run.
- The sequencer together with the mixer as one layout. The sequencer is
  placed and routed alone.
- A timing check of the strobe's clock gate: the enable is registered on
  the falling edge, and its margin to the next rising edge is read from
  the flow's report, not checked.

Every row not met, and every part not built, stands in the project's
pending list.
