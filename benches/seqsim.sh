#!/bin/sh
# ---------------------------------------------------------------------------
# seqsim.sh    Icarus bench of the self-test sequencer
# ---------------------------------------------------------------------------
# Compiles rtl/selftest_seq.sv with the bench and its models, runs it in
# $SIGNOFF_DIR (else build/seqsim) and prints checks_failed and x_outputs.
# A failed compile or run, or a figure missing from the log, prints no
# figure and exits 1. The bench's FAIL lines go to stderr.

root=$(cd "$(dirname "$0")/.." && pwd) || exit 1
out=${SIGNOFF_DIR:-$root/build/seqsim}
mkdir -p "$out" || exit 1
cd "$out" || exit 1

fail() {
  echo "seqsim: $1" >&2
  exit 1
}

rm -f seq_tb.vvp seqsim.log
iverilog -g2012 -Wall -o seq_tb.vvp -s seq_tb \
  "$root/rtl/selftest_seq.sv" \
  "$root/benches/seq/seq_models.sv" \
  "$root/benches/seq/seq_tb.sv" > compile.log 2>&1
status=$?
if [ $status -ne 0 ] || [ ! -f seq_tb.vvp ]; then
  cat compile.log >&2
  fail "compile failed"
fi

vvp -n seq_tb.vvp > seqsim.log 2>&1
status=$?
grep '^FAIL' seqsim.log >&2
[ $status -eq 0 ] || { tail -n 5 seqsim.log >&2; fail "run failed (vvp exit $status)"; }
grep -q '^seqsim end$' seqsim.log || fail "run did not reach its end"

# one figure a name, a bare count
figure() {
  n=$(grep -c "^$1 = " seqsim.log)
  [ "$n" -eq 1 ] || fail "$n lines of $1 in seqsim.log"
  v=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" seqsim.log)
  [ -n "$v" ] || fail "$1 not a count in seqsim.log"
  echo "$v"
}

failed=$(figure checks_failed) || exit 1
xout=$(figure x_outputs) || exit 1
echo "checks_failed = $failed"
echo "x_outputs = $xout"
