========================================
Model gain and intercept from block runs
========================================

1 Design
========

The model bench (model/bench.py) runs its block decks at the corner being
judged, on the cells that the sign-off hands over, and prints the model's
gain against the transistors' zero-IF gain at the same corner. The gain is
the fundamental coefficient of the quad's switching function times the
pair's transconductance, the IF transimpedance and the follower's gain.
The error is -0.12 to -0.15 dB at tt, ss_cold and ss_hot (runs 2 and 3
of section 5, extracted core).

IIP3 is the cascade of four terms, each printed referred to the port:

- the pair, from a DC sweep of its gate voltage with the quad frozen on
  and the outputs held (iip3_gm_dbm);
- the quad's conversion, from a transient of the running quad with an RF
  current at the LO frequency into the pair's drains and the outputs held
  (iip3_quad_dbm);
- the IF side, from the held outputs of the running quad moved apart by
  20 and 60 mV (iip3_load_dbm);
- the follower, from a DC sweep of the IF buffer (iip3_ifbuf_dbm).

The noise figure is an estimate from .noise at 32 frozen LO phases at the
2 MHz IF and one .noise of the port at 2.44 GHz. The switches' flicker is
taken through each switch's gate offset transfer in the running quad. The
output noise is split by source class (section 4).

2 Failures
==========

Two failures were met while the model was built, on the extracted core.

- The first model gave 10.22 dB against 9.27 dB on the transistors. Its
  switching function came from a slow gate offset, which misses the RF
  current that the switch sources' capacitance takes, and its load was the
  quad frozen on into the loads. A zero-IF transient with the outputs held
  showed a conversion transadmittance within 2 % of the model's, so most
  of the error was in the IF path: the running quad loads its own outputs
  at each crossing, which a frozen-on quad does not.
- The first IIP3 at ss_hot was -9.92 dBm, set by a third-order term of the
  quad fitted over +-0.8 mA of differential current. That span runs one
  side to 0.9 mA, into the switches' triode edge, and the fitted term moved
  by a factor of 1.7 between that span and +-0.2 mA, while the
  transconductor's fit did not move.

Two more were found against the review of the noise change (design review,
cases C8 and C9), at ss_hot, tt and ss_cold on the extracted core.

- The quad's conversion was taken as linear: the share of an RF current at
  d_p, d_n that reaches the outputs (frozen-phase .ac, 0.95) times the
  switching function's coefficient. Its only third-order term came from a
  DC sweep of the quad frozen on into its loads, which holds the IF side
  and the split between the on and off switch of one phase at one instant,
  but not the commutation of a running quad, where the RF current divides
  between the switches' signal-dependent gm and the capacitance at d_p,
  d_n. The model read 0.89 dB optimistic at tt and 1.05 dB at ss_cold
  against the two-tone run of the whole mixer (make iip3check), and 0.53
  dB at ss_hot (this note's runs, section 5). With bleeders the switches
  carry less current and this term grows, unseen.
- Frozen-phase .noise sees the direct switch flicker, the share of the
  period in which a switch conducts, but not the indirect one: a gate
  offset moves each crossing, and with it the charge that the running
  quad moves on d_p's capacitance at twice the LO frequency. That part
  does not fall with the switches' current, so after bleeding the model
  would show less switch flicker than the circuit makes.

3 Fixes
=======

- The switching function's coefficient is scaled by the share of an RF
  current at the pair's drains that reaches the outputs, against that of a
  slow current, from .ac at 64 frozen phases (0.95 to 0.96). The IF
  transimpedance is taken from the running transient, with the held
  outputs moved apart by 20 mV (1044 ohm at tt against 1137 ohm frozen
  on). The error fell to -0.16 dB at tt.
- The quad's sweep spans +-0.2 mA and the follower's +-0.2 V, where the
  fitted terms agree within 0.2 % between half and the whole span at the
  four corners. IIP3 at ss_hot was -8.47 dBm.
- One transient of the running quad, LO on and outputs held at rest,
  takes the quad's conversion and the switches' gate offsets after the
  40 ns that the wells and drivers need: 32 segments of one LO period of
  guard and three of window. A differential current into d_p, d_n at the
  LO frequency runs at 0.1, 0.2 and 0.3 mA and at eight RF phases 45
  degrees apart. The first Fourier coefficient over the phases gives the
  converted IF current at each amplitude; the third harmonic over the
  phases, the third-order term through the LO's third harmonic, makes no
  IM3 near the IF and is left out, which the zero-IF bench's two phases
  could not do. The fit of the coefficient against the amplitude gives
  k1 and k3 (the fifth-order term taken out by the third amplitude), and
  the cascade takes the model's c1 with the running quad's ratio of k3 to
  k1, phase included. The frozen-on sweep into the loads stays as
  iip3_quad_frozen_dbm, for the record, and the IF side is now its own
  term from the output steps.
- In the same transient each switch gets a voltage step of +10 and -10 mV
  in series with its gate, in a copy of the netlist: the schematic's
  xm1..xm4, and on the extracted core every finger whose gate is the
  lg_p or lg_n net and whose drain and source are that switch's d and
  out nets. The change of the held outputs' differential current, into
  the running transimpedance and the follower, is each switch's gate
  offset transfer to the IF. The frozen runs give the same offset's
  transfer averaged over the 32 phases, and each switch finger's flicker
  is scaled by the square of the running transfer over the frozen one.
- The gain and the running transfers are taken at zero IF, the frozen
  runs at the IF through the IF filter. Its loss at 2 MHz (-0.10 dB at
  ss_hot, from the outputs' impedance at 2 MHz and at 100 kHz in the
  frozen runs) is applied to the source, the gates' RF noise and the
  switches' rescaled flicker, so that every source meets the output
  through the same filter.

The running transient settles fast: after a step of the RF current or of
a gate offset, the differential output current is within 0.2 % of its
value one LO period later, and drifts by 0.02 % over the next 10 ns (a
one-off run of the same deck with 10 ns segments, ss_hot, extracted
core). The held outputs moved apart settle much slower (still drifting
0.07 % in 5 ns after 20 ns in the same run), so the output steps stay in
separate 40 ns transients. A one-off transient of the whole mixer with the outputs
free, LO on and the lgp_dp switch's gate at +10 and -10 mV for 160 ns,
gave -1.3174 V/V at the IF, against -1.3170 V/V from the running transfer
times the transimpedance and the follower's gain (ss_hot, extracted core).

4 Noise budget
==============

Every noise source is put in one class by the nets on its drain, gate and
source (a resistor's two ends), never by its instance name, so that the
schematic and the flat extracted core (fingers such as xdut.xcore.x48)
split alike. The classes are listed in this table, in the order of the
print; the model prints noise_CLASS_share for each, and the shares add to
1. A device that no class takes fails the run with its nets.

.. list-table::
   :header-rows: 1

   * - Class
     - Sources
   * - source
     - the 50 ohm source
   * - lsection
     - the L-section's loss resistance
   * - gatebias
     - resistors and capacitors on g_p, g_n: the gate bias and the input coupling
   * - pair
     - nfets with the gate on g_p or g_n and a drain on d_p or d_n
   * - tail
     - the tail, the replicas and their mirrors: devices on tail, vg, vlob,
       iref, the supplies and the transconductor's own nets
   * - bleeders
     - pfets with a drain on d_p or d_n, resistors from vdd to d_p or d_n
   * - switch_flicker, switch_white
     - nfets with the gate on lg_p or lg_n between d_p or d_n and out_p or
       out_n, split by noise component
   * - wells
     - devices on the bulk drivers' nets or on pw_p, pw_n; the deep n-well
       junctions
   * - loads
     - the IF buffer; devices between a supply and out_p, out_n, if_p, if_n
   * - other
     - everything else: the detector, the comparator, the quad's gate bias
       resistors, the bench's LO, IF load and pin resistors, dummies

An extracted net that the core's schematic does not name is a piece of a
resistor chain (the well pull-down) and takes the named nets at the chain's
ends. The source, the L-section and the gate bias are counted by the port
run at 2.44 GHz; every other source by the frozen runs at the IF.

The split at ss_hot is listed in this table, from the model bench on the
extracted core (run 2 of section 5); the noise factor column is each
class's output noise over the source's.

.. list-table::
   :header-rows: 1

   * - Class
     - Share
     - Noise factor
   * - source
     - 0.0198
     - 1.00
   * - lsection
     - 0.0046
     - 0.23
   * - gatebias
     - 0.0001
     - 0.005
   * - pair
     - 0.2389
     - 12.06
   * - tail
     - 0.0000
     - 0.000
   * - bleeders
     - 0
     - 0
   * - switch_flicker
     - 0.5578
     - 28.15
   * - switch_white
     - 0.0952
     - 4.81
   * - wells
     - 0.0018
     - 0.09
   * - loads
     - 0.0813
     - 4.10
   * - other
     - 0.0004
     - 0.02

The tail and the replicas reach the differential output only through the
extracted core's asymmetry (4e-10 of the output noise); the schematic
gives 1e-25.

5 Runs
======

The runs behind this note are listed in this table; each is
``signoff sim CONFIG BENCH --corner NAME --samples 0``, extracted core
unless marked schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Bench
     - Corners
     - Model
   * - 1
     - model (signoff/mixer.toml)
     - ss_hot
     - before the fixes of C8 and C9
   * - 1s
     - model, schematic
     - ss_hot
     - before
   * - 2
     - model
     - ss_hot
     - after
   * - 2s
     - model, schematic
     - ss_hot
     - after
   * - 3
     - model
     - tt, ss_cold
     - after
   * - 4
     - twotone (benches/design.toml)
     - ss_hot
     - transistors

The figures at ss_hot before and after are listed in this table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run 1
     - Run 2
     - Run 1s
     - Run 2s
   * - nf_dsb_db
     - 16.24
     - 17.03
     - 15.12
     - 15.80
   * - iip3_dbm
     - -8.66
     - -9.00
     - -9.33
     - -9.33
   * - iip3_gm_dbm
     - -5.62
     - -5.62
     - -5.85
     - -5.85
   * - iip3_quad_dbm
     - -5.57 (frozen on)
     - -2.61
     - -6.62 (frozen on)
     - -2.15
   * - iip3_load_dbm
     -
     - -5.02
     -
     - -5.74
   * - iip3_ifbuf_dbm
     - 9.94
     - 9.94
     - 9.09
     - 9.09
   * - gain_error_db
     - -0.12
     - -0.12
     - -0.16
     - -0.16
   * - flicker_corner_khz
     - 2296
     - 3050
     - 1887
     - 2519
   * - noise_flicker_share
     - 0.522
     - 0.592
     - 0.471
     - 0.538

The switches' running gate offset transfer is 1.25 mS each at ss_hot
(1.11 mS on the schematic), 1.163 to 1.165 times the frozen-phase one
(1.156 to 1.158 on the schematic), so the switches' flicker grew by 1.357
(1.338). Of the 0.79 dB that the noise figure rose at ss_hot, 0.69 dB is
that flicker and 0.10 dB the IF filter's loss. At tt and ss_cold (run 3)
the ratio is 1.22 and 1.24, the flicker grows by 1.50 and 1.53, and the
noise figure is 14.60 and 13.00 dB, against 13.63 and 11.92 dB in the
recorded sign-off run. The running quad's conversion of an ideal current
at the drains, c1_running, is 0.502 at ss_hot against the model's c1 of
0.523 (0.537 against 0.549 at tt, 0.548 against 0.556 at ss_cold), while
the model's gain stays 0.12 to 0.15 dB under the transistors': the pair's
RF current is not an ideal source at the drains, which move at twice the
LO frequency, so the intercept takes only the running quad's ratio of
third-order to linear term.

The model's IIP3 against the two-tone run of the whole mixer at -30 dBm a
tone is listed in this table (two-tone at ss_hot from run 4, at tt and
ss_cold from the recorded make iip3check run; the model after the fixes
from runs 2 and 3, before them from run 1 and the recorded run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Two-tone (dBm)
     - Model before (dBm)
     - Model after (dBm)
     - After less two-tone (dB)
   * - tt
     - -7.84
     - -6.95
     - -8.17
     - -0.32
   * - ss_cold
     - -9.19
     - -8.13
     - -9.45
     - -0.27
   * - ss_hot
     - -9.19
     - -8.66
     - -9.00
     - +0.19

The quad's own term is -4.2 dBm at tt and -5.8 dBm at ss_cold, where the
frozen-on sweep gave +9.0 and +7.1 dBm; at ss_hot the IF side sets most of
what the frozen-on sweep had held (-5.0 dBm against -5.6 dBm). The model
bench took 4 min 34 s at ss_hot alone on the extracted core (run 2),
against 3 min 58 s before (run 1, beside the two-tone run); of that the
transistors' zero-IF gain takes about 2 minutes and the running quad 24 s.
Two corners side by side (run 3) took 5 min 39 s.
