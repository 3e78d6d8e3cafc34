=============================================
Self-test decks driven by the sequencer, note
=============================================

1 Failure
=========

Three things failed when the self-test decks were first driven from
selftest_seq through ngspice's d_cosim. The first and the third were seen
in a small deck of the sequencer alone between sources, the second in the
selftest bench at tt (``signoff sim``).

- The second case of a deck ran without the sequencer: ngspice warned
  "mismatched XSPICE/co-simulator input counts: 6/0" and the second
  transient saw no strobe. With a second copy of libvvp named in
  lib_args, ngspice stopped on an assertion in libvvp instead.
- With the fixture's generators and control sources put under
  ``.if (seq_drive == 0)``, ngspice stopped while reading the kit with
  "Undefined parameter" for the kit's own parameters (rrdl, cp1f and
  others), in every deck that includes the fixture.
- Before the reset pulse was added, every output of the sequencer stayed
  X: d_cosim sets each input to 0 before the Verilog processes start, so a
  reset that is low from t = 0 gives no falling edge.

2 Cause
=======

An Icarus simulation runs once in an ngspice process: libvvp keeps its
state after its first run and is not unloaded, and a copy of it binds to
the first one's globals. ngspice's ``.if`` changes how the kit's
parameters are read. The third is the Verilog semantics of an
asynchronous reset, which acts on its edge.

3 Fix
=====

Both cases of a deck are two tests of the sequencer in one transient, 20
us apart, each from the held detector; the Icarus simulation starts once.
The order of the cases does not move the reads: with the low tone first,
low_margin_mv at tt was 6.0041 mV against 6.0048 mV second.

The fixture is left as it was. The self-test decks hold its generators
and control sources at 0 V (the LO at its common mode) and drive each pin
with a current across the fixture's own source resistor, the Norton form
of the same source behind the same 50, 25 or 1000 ohm.

The tester's reset in the decks is a pulse, high at t = 0 and low from 10
to 100 ns, before the first clock edge.

4 What moved
============

With the sequencer the tester's LO and tone run 1.5 us before det_en
rises, where the decks before released the detector with the tone at
t = 0. The first read of each case now sees a detector that has settled
further, which lifts the low tone's first read toward the threshold. The
least read margin is listed in this table, from the selftest bench before
(the sign-off run in the README) and after (``signoff sim`` at each
corner, ``--samples 0``), extracted core.

========  ======  =====
Corner    Before  After
========  ======  =====
tt        6.23    6.00
ss_cold   5.41    4.34
ss_hot    9.31    9.24
ff_hot    5.36    5.29
========  ======  =====

Every corner still holds the 3.1 mV of the selftest_margin row, and pass,
stuck_caught and lost_caught stay 1 at all four, as do the sequencer's own
reads (seq_pass, seq_stuck_caught, seq_lost_caught). The crossings were
not run again.
