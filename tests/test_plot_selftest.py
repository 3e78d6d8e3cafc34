# ---------------------------------------------------------------------------
# test_plot_selftest.py    Tests of the self-test plot's reads
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "docgen"))
import plot_selftest  # noqa: E402

VDD = 1.8
HEADER = "time det_diff_mv q_v v(det_en) v(bulk_en) v(cmp_clk) v(sq_done) v(sq_pon) v(sq_poff)"

# known reads: first strobes from each test's start, level before them, q
READS_US = (8.5, 16.5)
LEVELS_MV = {"nom": (24.0, 25.0), "low": (-6.0, -5.5)}
Q_HIGH = {"nom": (True, True), "low": (False, False)}


def synthetic_run(strobes_dropped=0):
    """A two-test record as the deck writes it, on a 5 ns grid."""
    time = numpy.round(numpy.arange(0, 38.5e-6, 5e-9), 15)
    us = time * 1e6
    det = numpy.zeros_like(us)
    q = numpy.zeros_like(us)
    det_en = numpy.zeros_like(us)
    bulk_en = numpy.full_like(us, VDD)
    clk = numpy.zeros_like(us)
    done = numpy.zeros_like(us)
    pon = numpy.zeros_like(us)
    poff = numpy.zeros_like(us)
    for test, name in enumerate(("nom", "low")):
        t0 = 20.0 * test
        det_en[(us >= t0 + 1.5) & (us < t0 + 17.75)] = VDD
        bulk_en[(us >= t0 + 9.5) & (us < t0 + 17.75)] = 0
        done[us >= t0 + 17.75] = VDD
        pon[us >= t0 + 17.75] = VDD * Q_HIGH[name][0]
        poff[us >= t0 + 17.75] = VDD * Q_HIGH[name][1]
        for read, start in enumerate(READS_US):
            det[(us >= t0 + start - 3) & (us < t0 + start + 1)] = LEVELS_MV[name][read]
            count = 4 - (strobes_dropped if (test, read) == (1, 1) else 0)
            for strobe in range(count):
                rise = t0 + start + 0.25 * strobe
                clk[(us >= rise + 0.0025) & (us < rise + 0.125)] = VDD
                q[(us >= rise + 0.01) & (us < rise + 0.125)] = VDD * Q_HIGH[name][read]
    rows = [HEADER] + [" ".join(f"{value:.10e}" for value in row)
                       for row in zip(time, det, q, det_en, bulk_en, clk, done, pon, poff)]
    return "\n".join(rows) + "\n"


def deck_log(shift_mv=0.0):
    lines = ["vdd_level = 1.800000e+00 from= 0 to= 1e-06"]
    for name in ("nom", "low"):
        for read in (1, 2):
            lines += [f"{name}_t_read_us_{read} = {READS_US[read - 1]}",
                      f"{name}_det_diff_mv_{read} = {LEVELS_MV[name][read - 1] + shift_mv}",
                      f"{name}_hits_{read} = {4 * Q_HIGH[name][read - 1]}"]
        lines += [f"{name}_pass_on = {int(Q_HIGH[name][0])}", f"{name}_pass_off = {int(Q_HIGH[name][1])}",
                  f"{name}_seq_pass_on = {int(Q_HIGH[name][0])}", f"{name}_seq_pass_off = {int(Q_HIGH[name][1])}"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def record():
    return synthetic_run()


def run_folder(path, record, log):
    path.mkdir()
    (path / "st_run.dat").write_text(record)
    (path / "run.log").write_text(log)
    return path


def test_known_reads(tmp_path, record):
    (tmp_path / "st_run.dat").write_text(record)
    table = plot_selftest.read_run(tmp_path / "st_run.dat")
    tests = plot_selftest.find_reads(table, VDD)
    assert len(tests) == 2
    for name, reads in zip(("nom", "low"), tests):
        for read, found in enumerate(reads):
            assert found["t_read"] == pytest.approx(READS_US[read] + 0.0025, abs=1e-6)
            assert found["det_mv"] == pytest.approx(LEVELS_MV[name][read], abs=1e-6)
            assert found["hits"] == 4 * Q_HIGH[name][read]
    assert [read["outcome"] for read in tests[0]] == [1.0, 1.0]
    assert [read["outcome"] for read in tests[1]] == [0.0, 0.0]
    assert plot_selftest.sequencer_flags(table, VDD, 0) == {"done": 1, "pass_on": 1, "pass_off": 1}
    assert plot_selftest.sequencer_flags(table, VDD, 1) == {"done": 1, "pass_on": 0, "pass_off": 0}


def test_plot_from_the_selftest_folder(tmp_path, record):
    good = run_folder(tmp_path / "selftest", record, deck_log())
    other = run_folder(tmp_path / "selftest_cases", record, "stuck_t_read_us_1 = 8.5\nlost_t_read_us_1 = 8.5\n")
    out = tmp_path / "p.png"
    assert plot_selftest.main([str(good), str(other), "--out", str(out)]) == 0
    assert out.stat().st_size > 1000


def test_reads_that_differ_from_the_deck_fail(tmp_path, record):
    folder = run_folder(tmp_path / "selftest", record, deck_log(shift_mv=0.5))
    assert plot_selftest.main([str(folder), "--out", str(tmp_path / "p.png")]) == 1


def test_missing_strobe_fails(tmp_path):
    (tmp_path / "st_run.dat").write_text(synthetic_run(strobes_dropped=1))
    table = plot_selftest.read_run(tmp_path / "st_run.dat")
    with pytest.raises(ValueError, match="test 2 has 7 strobes"):
        plot_selftest.find_reads(table, VDD)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "st_run.dat"
    table.write_text(HEADER + "\n0 -1.5 0 0 1.8 0 0 0 0\n2e-9 x 0 0 1.8 0 0 0 0\n4e-9 1 0 0 1.8 0 0 0 0\n")
    with pytest.raises(ValueError, match="line 3"):
        plot_selftest.read_run(table)


def test_short_row_fails(tmp_path):
    table = tmp_path / "st_run.dat"
    table.write_text(HEADER + "\n0 -1.5 0 0 1.8 0 0 0 0\n2e-9 1 0 0 1.8 0 0 0\n4e-9 1 0 0 1.8 0 0 0 0\n")
    with pytest.raises(ValueError, match="line 3"):
        plot_selftest.read_run(table)


def test_table_of_one_case_fails(tmp_path):
    table = tmp_path / "st_nom.dat"
    table.write_text("time det_diff_mv q_v\n0 -1.5 0\n2e-6 20.25 1.8\n4e-6 21 1.8\n")
    with pytest.raises(ValueError, match="columns"):
        plot_selftest.read_run(table)


def test_missing_table_fails(tmp_path):
    folder = tmp_path / "selftest"
    folder.mkdir()
    (folder / "run.log").write_text(deck_log())
    assert plot_selftest.main([str(folder), "--out", str(tmp_path / "p.png")]) == 1


def test_missing_log_fails(tmp_path, record):
    folder = tmp_path / "selftest"
    folder.mkdir()
    (folder / "st_run.dat").write_text(record)
    assert plot_selftest.main([str(folder), "--out", str(tmp_path / "p.png")]) == 1
