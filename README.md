# bagwell-quad

<!-- README.md    The mixer IP: what it is, its figures, its commands -->

bagwell-quad is a 2.44 GHz low-IF double-balanced Gilbert downconversion
mixer on SKY130, for 1.62 to 1.98 V and -40 to 105 C. Its switching quad sits
in two deep n-wells, one per LO phase, and each p-well is driven through a
MIM by an AC-coupled inverter copy of its own LO phase (synchronous body
bias): a switch's threshold drops while it conducts and rises while it is
off, so overlap shrinks and gain improves at small LO. A self-test path (an
envelope detector with a replica threshold and a StrongARM comparator) lets a
production tester check conversion with a 10 MHz LO and an 11 MHz tone.

## 1 Block diagram

The blocks and their nets are shown in this diagram; each block is one
hand-written subcircuit under `ip/`.

```
     RF port, 50 ohm           LO, 50 ohm a side
          |                      |           |
   L-section (bench)             |     bulkdrv x2 <-- bulk_en
          |                      |       | MIM to each p-well,
  +-------v----------------------v-------v-+ res_high_po to the sources
  |  gm --- d_p/d_n --->  quad (2 deep n-wells) |--> out_p/out_n
  |  (iref in, vbn out)         core            |
  +---------------------------------------------+
                        |
        ifbuf: res_high_po loads, MIM filter, followers in deep n-well
                        |--> if_p/if_n (1 pF || 10 kohm each)
                        |
        envdet (ith) --> det_p/det_n --> strongarm (cmp_clk) --> cmp_q
```

| File | Block |
|---|---|
| ip/gm.sp | transconductor: 3.2 pF input coupling, 25 kohm gate bias from a replica, pair of 20/0.15 um, 1.0 mA tail |
| ip/quad.sp | four switches of 20/0.15 um, one p-well per LO phase, kit junction diodes with drawn areas |
| ip/bulkdrv.sp | two AC-coupled self-biased inverters, parked high while en is low, 60 fF to the well with a 20 fF MIM pad |
| ip/ifbuf.sp | 1.2 kohm loads, MIM filter sized for a 20 MHz pole, source followers in deep n-well with body at source |
| ip/envdet.sp | three-pole IF low-pass, re-bias, follower full-wave rectifier and replica with threshold ith x rth |
| ip/strongarm.sp | pfet-input StrongARM latch and SR latch |
| ip/core.sp, ip/mixer.sp | the levels above, included by every deck |
| ip/models/junctions.spice | the kit's p-well junction model less its series resistance (generated, see section 5) |

## 2 Results

The figures in this table come from one `signoff run signoff/mixer.toml` on
this commit, on the schematic (no layout is drawn yet), at the four corners
of the specification: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high
passives), ss_hot (1.62 V, 105 C, high passives) and ff_hot (1.98 V, 105 C,
low passives). Every row not met stands in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | State |
|---|---|---|---|---|---|---|
| function_tt, gain at 600 mVpp LO (dB) | at least 5 | 7.69 | | | | met |
| gain_lo600 (dB) | at least 5 | 7.69 | 9.21 | 4.50 | 3.39 | open at ss_hot, ff_hot |
| bulk_delta, 400 mVpp LO (dB) | at least 1.0 | 1.41 | | | | met |
| pwell_forward (V) | at most 0.3 | 0.243 | 0.217 | 0.202 | 0.243 | met |
| power (mW) | at most 10 | 4.82 | | | | met |
| selftest (pass) | 1 | 1 | 1 | 0 | 1 | open at ss_hot |
| selftest_mismatch, 10 samples at tt (pass) | 1 | 1 in all | | | | met |
| startup (ns) | at most 1000 | 17711 | 21427 | 22471 | 13733 | open: the detector |
| stability, worst phase margin (deg) | at least 60 | 62.0 | 84.3 | 58.96 | 75.6 | open at ss_hot |
| nf_dsb, iip3, model_gain | | | | | | model not built |
| seq_bench, seq_reset, seq_setup, seq_hold, seq_route | | | | | | sequencer not built |

The project's own rows are in this table, from the same run.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | State |
|---|---|---|---|---|---|---|
| selftest_lo_stuck: both reads fail with the LO held to one side | 1 | 1 | 1 | 1 | 1 | met |
| selftest_lost_tone: second read fails when the tone stops at the bulk_en edge | 1 | 1 | 1 | 0 | 1 | open at ss_hot |
| well_phase_tt, well_phase_ss_cold: well phase error at 400 mVpp (deg) | 30, 45 | 18.4 | 12.1 | | | met |

The planted fault `bulkdrv_wrong_phase` (one bulk driver fed from the
opposite LO phase) turns bulk_delta from met to missed in the same run.

At tt the mixer path (bias, tail, sources, wells, loads and IF) settles within
553 ns of the supply ramp; the start-up row is set by the detector's coupling
nodes. The zero-IF gain bench gives 7.69 dB at tt, and a true 2 MHz IF gives
7.66 dB (`make if2m`, recorded in doc/runs/if2m_tt.txt, schematic), 0.03 dB
apart.

The self-test transients at tt are plotted below, from `make plots` (the
selftest and selftest_cases decks, schematic). Each case is one continuous
run: bulk drive on, four strobes from 7 us, bulk_en low at 8 us, four
strobes from 15 us. The comparator passes a read when det_p - det_n is
above zero.

![Self-test detector difference at tt](doc/plots/selftest_tt.png)

## 3 Commands

The main job, the gain bench at typical, is run by this command.

    make gain

The tests and the sign-off are run by this command, which CI calls.

    make test

`make test` runs the project's pytest tests, then `signoff run` on each
configuration in `signoff/`, then prints `signoff/pending`. `make tables`
rebuilds the gm/ID tables and their plot from ngspice sweeps, and
`make if2m` runs the true 2 MHz IF once (about 7 minutes, not in CI), and
`make plots` redraws the self-test plot of section 2.

One bench at one corner is run while designing by this command.

    signoff sim signoff/mixer.toml selftest --corner tt --samples 0

## 4 Conditions of the benches

Every deck under `benches/` instantiates the whole mixer through
`benches/fixture.sp`, whose sources are listed in this table.

| Port | Drive |
|---|---|
| RF | 50 ohm differential port as two antiphase halves of 25 ohm, then one L-section a side: 2.9 nH with its Q-of-10 resistance, 1.1 pF shunt |
| LO | one sine a side from 50 ohm, common mode 1.25 V |
| iref, ith | bench current sources, 100 uA and 1 uA |
| cmp_clk | idle low, or in the self-test decks two bursts of four 4 MHz strobes with 1 ns edges, through 1 kohm |
| bulk_en | step through 1 kohm |
| IF | 1 pF in parallel with 10 kohm on each output |

Gain is the differential voltage gain from the transconductor's gates to
if_p minus if_n, measured with RF at the LO frequency at two phases 90
degrees apart and once off, 150 LO cycles each, in windows that start 40 ns
after the wells and the IF filter settle. The self-test uses the tester's
10 MHz LO at 600 mVpp and an 11 MHz tone of 70 mV EMF a half (-13.1 dBm at
the port) as its nominal level, and 10 dB less as the level that must fail.

## 5 Tools

The project needs ngspice (45 on this machine), the SKY130A kit under
`$PDK_ROOT` (default `/opt/pdk`), Python 3 with pytest, numpy and matplotlib,
and `signoff`, the sign-off command of this machine. `signoff` judges every
row; only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, and
`SIGNOFF FAIL` fails CI.

`ip/models/junctions.spice` is generated by `ip/models/make_junctions.py`
from the kit's p-well to deep n-well diode: every parameter is the kit's
except the series resistance, which the kit scales to picoohms at the drawn
areas (doc/notes/dnw_tap.rst). The deep n-well to substrate diodes are the
kit's own.

## 6 Documents

| Path | Content |
|---|---|
| doc/design_review.rst | the review findings of the plan, their fixes and the runs that cover them |
| doc/notes/ | one note for each design failure met, with its cause and fix |
| doc/plots/gmid.png | gm/ID of nfet_01v8 and pfet_01v8 from `make tables` |
| doc/plots/selftest_tt.png | the self-test transients at tt from `make plots` |
| doc/runs/ | records of runs too long for CI |
| signoff/pending | every figure not met and every part not built yet |
