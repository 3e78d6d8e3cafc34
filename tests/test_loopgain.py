# ---------------------------------------------------------------------------
# test_loopgain.py    Tests of the double-injection loop gain
# ---------------------------------------------------------------------------

import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loopgain  # noqa: E402

# a resistor-fed inverter: gain -A behind Ro, load Co, feedback Rf into Cg || Rg
GAIN, RO, CO, RF, CG, RG = 20.0, 2e3, 50e-15, 8e3, 40e-15, 30e3


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def true_loop_gain(frequency):
    """Return ratio of the inverter: A times the transfer from its source to its input."""
    s = 2j * math.pi * frequency
    gate = 1 / (1 / RG + s * CG)
    load = 1 / (s * CO + 1 / (RF + gate))
    return GAIN * load / (RO + load) * gate / (RF + gate)


def test_ideal_current_side_leaves_voltage_ratio():
    tv = complex(3.0, -1.5)
    assert loopgain.combined(tv, 1e12) == pytest.approx(tv, rel=1e-9)


def test_both_ratios_equal_give_known_gain():
    # with Tv = Ti = x, 1/(1+T) = 2/(1+x)
    x = 5.0
    assert loopgain.combined(x, x) == pytest.approx((1 + x) / 2 - 1)


def test_margin_of_two_pole_loop():
    frequencies = [10 ** (6 + step / 200) for step in range(1001)]
    gains = [two_pole(f, 100.0, 1e7, 1e9) for f in frequencies]
    crossing, margin = loopgain.phase_margin(frequencies, gains)

    # bisection on the exact |T| = 1
    low, high = 1e7, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, 100.0, 1e7, 1e9)) > 1 else (low, middle)
    exact = 180 + math.degrees(cmath.phase(two_pole(low, 100.0, 1e7, 1e9)))
    assert crossing == pytest.approx(low, rel=0.01)
    assert margin == pytest.approx(exact, abs=0.2)


def test_more_gain_less_margin():
    frequencies = [10 ** (6 + step / 200) for step in range(1001)]
    _, margin = loopgain.phase_margin(frequencies, [two_pole(f, 100.0, 1e7, 1e9) for f in frequencies])
    _, halved = loopgain.phase_margin(frequencies, [two_pole(f, 50.0, 1e7, 1e9) for f in frequencies])
    assert halved > margin + 5


def test_loop_without_crossing_fails():
    frequencies = [1e6, 1e7, 1e8]
    with pytest.raises(loopgain.LoopError, match="never falls"):
        loopgain.phase_margin(frequencies, [0.5, 0.4, 0.3])


SCHEMATIC = """\
.subckt bulkdrv lo pw s_a s_b en nb vdd vss
xcn1 lo gn1 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xrn1 nb gn1 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
xrp1 o1 gp1 vss sky130_fd_pr__res_high_po w=0.35
+ l=1.2
xrn2 nb gn2 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
xrp2 gp2 o2 vss sky130_fd_pr__res_high_po w=0.35 l=1.6
xrwa pw s_a vss sky130_fd_pr__res_high_po w=0.35 l=23.35
.ends bulkdrv
"""

FLAT = """\
.subckt core rf_p rf_n lo_p lo_n
X1 xbd_p_o1 xbd_p_gp1 vss sky130_fd_pr__res_high_po w=0.35 l=1.2
X2 xbd_n_o1 xbd_n_gp1 vss sky130_fd_pr__res_high_po w=0.35 l=1.2
X3 xbd_p_gp2 xbd_p_o2 vss sky130_fd_pr__res_high_po w=0.35 l=1.6
X4 xbd_n_o2 xbd_n_gp2 vss sky130_fd_pr__res_high_po w=0.35 l=1.6
X5 nb xbd_p_gn1 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
X6 xdb_sw vss vss sky130_fd_pr__res_high_po w=0.35 l=12
.ends core
"""


def test_schematic_break_at_output_end():
    text, loops = loopgain.break_loops(SCHEMATIC)
    assert "xrp1 lgf1 gp1 vss" in text
    assert "xrp2 gp2 lgf2 vss" in text
    assert "vlg1 o1 lgf1 dc 0 ac 0" in text and "ilg2 0 lgf2 dc 0 ac 0" in text
    labels = [label for label, *_ in loopgain.probes(loops)]
    assert labels == ["bd_n_lg1", "bd_n_lg2", "bd_p_lg1", "bd_p_lg2"]


def test_nfet_gate_and_bias_resistors_stay_whole():
    text, loops = loopgain.break_loops(SCHEMATIC)
    assert "xrn1 nb gn1 vss" in text and "xrn2 nb gn2 vss" in text
    assert len(loops) == 2
    flat, found = loopgain.break_loops(FLAT)
    assert "X5 nb xbd_p_gn1 vss" in flat and "X6 xdb_sw vss vss" in flat
    assert len(found) == 4


def test_flat_break_names_each_driver():
    text, loops = loopgain.break_loops(FLAT)
    assert "vlg_xbd_p_1 xbd_p_o1 lgf_xbd_p_1 dc 0 ac 0" in text
    assert "X3 xbd_p_gp2 lgf_xbd_p_2 vss" in text
    found = {label: (source, out) for label, source, out, _ in loopgain.probes(loops)}
    assert found["bd_n_lg2"] == ("xdut.xcore.vlg_xbd_n_2", "xdut.xcore.xbd_n_o2")


def test_missing_loop_fails():
    _, loops = loopgain.break_loops(FLAT.replace("X4 xbd_n_o2", "X4 xbd_n_o3"))
    with pytest.raises(loopgain.LoopError, match="not"):
        loopgain.probes(loops)


def test_former_feedback_resistor_is_not_a_loop():
    # a resistor from o1 to the former shared gate g1 is no longer a stage loop
    former = SCHEMATIC.replace("xrp1 o1 gp1", "xrf1 o1 g1")
    _, loops = loopgain.break_loops(former)
    with pytest.raises(loopgain.LoopError, match="not"):
        loopgain.probes(loops)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "bd_p_lg1_v.dat"
    table.write_text("frequency out_re out_im feed_re feed_im src_re src_im\n1e6 1 0 1 0 x 0\n2e6 1 0 1 0 0 0\n")
    with pytest.raises(loopgain.LoopError, match="line 2"):
        loopgain.read_injection(table)


def test_wrong_columns_fail(tmp_path):
    table = tmp_path / "bd_p_lg1_v.dat"
    table.write_text("frequency out_re out_im feed_re feed_im\n1e6 1 0 1 0\n2e6 1 0 1 0\n")
    with pytest.raises(loopgain.LoopError, match="columns"):
        loopgain.read_injection(table)


INJECTION = """\
alter @{source}[acmag] = 1
ac dec 20 1e6 1e11
let out_re = real(v(o))
let out_im = imag(v(o))
let feed_re = real(v(f))
let feed_im = imag(v(f))
let src_re = real(i(vlg))
let src_im = imag(i(vlg))
wrdata loop_{kind}.dat out_re out_im feed_re feed_im src_re src_im
alter @{source}[acmag] = 0
"""

INVERTER = f"""\
known loop
e1 oi 0 g 0 {-GAIN}
ro oi o {RO}
co o 0 {CO}
vlg o f dc 0 ac 0
ilg 0 f dc 0 ac 0
rf f g {RF}
cg g 0 {CG}
rg g 0 {RG}
.control
set wr_singlescale
set wr_vecnames
op
{INJECTION.format(source="vlg", kind="v")}{INJECTION.format(source="ilg", kind="i")}quit
.endc
.end
"""


def test_double_injection_matches_return_ratio(tmp_path):
    (tmp_path / "loop.sp").write_text(INVERTER)
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, gains = loopgain.loop_gain(loopgain.read_injection(tmp_path / "loop_v.dat"),
                                          loopgain.read_injection(tmp_path / "loop_i.dat"))
    for f, gain in zip(frequency, gains):
        assert gain == pytest.approx(true_loop_gain(f), rel=1e-3)

    # the voltage ratio alone is off here, since Ro is not small against the feedback side
    _, out, feed, _ = loopgain.read_injection(tmp_path / "loop_v.dat")
    errors = [abs(-v_out / v_feed / true_loop_gain(f) - 1) for f, v_out, v_feed in zip(frequency, out, feed)]
    assert max(errors) > 0.05
