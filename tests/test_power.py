# ---------------------------------------------------------------------------
# test_power.py    Tests of the supply split by branch
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import power  # noqa: E402

NETLIST = """.subckt gm d_p d_n iref vdd vss
xmb_p d_p vbl vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4
xmbd vbl vbl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1
xcv vbl vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends gm
.subckt bulkdrv lo pw en vdd vss
xmp1 o1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.35 nf=2
.ends bulkdrv
.subckt core d_p d_n iref vdd vss
xgm d_p d_n iref vdd vss gm
xbd_p lo pw en vdd vss bulkdrv
xbd_n lo pw en vdd vss bulkdrv
.ends core
.subckt ifbuf out_p if_p vdd vss
xrl_p vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=7.36
xmf_p vdd out_p if_p if_p sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24
.ends ifbuf
.subckt mixer a b vdd vss
xcore a b iref vdd vss core
xifbuf a b vdd vss ifbuf
.ends mixer
"""


def split():
    own = {"gm", "bulkdrv", "core", "ifbuf", "mixer"}
    return power.split_supplies(NETLIST, own)


def test_devices_land_in_their_branches():
    text, found = split()
    assert found == {("gm", "bleeders"), ("gm", "bias"), ("bulkdrv", "drivers"),
                     ("ifbuf", "loads"), ("ifbuf", "followers")}
    assert "xmb_p d_p vbl vdd_bleeders vdd_bleeders" in text
    assert "xmbd vbl vbl vdd_bias vdd_bias" in text
    # instances of own cells and MIMs keep vdd
    assert "xgm d_p d_n iref vdd vss gm" in text
    assert "xcv vbl vdd sky130_fd_pr__cap_mim_m3_1" in text
    assert "vsense_bleeders vdd vdd_bleeders dc 0" in text


def test_every_instance_of_a_branch_is_summed():
    text, found = split()
    currents = power.sense_paths(text, found)
    assert sorted(currents["drivers"]) == ["i(v.xdut.xcore.xbd_n.vsense_drivers)",
                                           "i(v.xdut.xcore.xbd_p.vsense_drivers)"]
    assert currents["loads"] == ["i(v.xdut.xifbuf.vsense_loads)"]


def test_extracted_names_and_swapped_terminals():
    # a flat core: driver nets carry the instance prefix, a bleeder its source first
    assert power.branch("core", "sky130_fd_pr__pfet_01v8", ["vdd", "xbd_n_g2", "xbd_n_o2", "vdd"]) == "drivers"
    assert power.branch("core", "sky130_fd_pr__pfet_01v8", ["vdd", "vbl", "d_n", "vdd"]) == "bleeders"
    assert power.branch("core", "sky130_fd_pr__pfet_01v8", ["vbp", "vbp", "vdd", "vdd"]) == "bias"
    # an nfet on d_p is no bleeder
    assert power.branch("core", "sky130_fd_pr__nfet_01v8", ["d_p", "g", "vdd", "vss"]) == "bias"


def test_unknown_cell_fails():
    with pytest.raises(power.PowerError):
        power.branch("mystery", "sky130_fd_pr__nfet_01v8", ["vdd", "a", "b", "vss"])


def test_reference_currents_are_sensed():
    fixture = "vdd vdd 0 1.8\niref  vdd iref pwl(0 0 1n 100u)\nith   vdd ith {i_th}\n"
    text = power.sensed_fixture(fixture)
    assert "vsense_iref vdd vdd_iref dc 0" in text
    assert "iref vdd_iref iref pwl(0 0 1n 100u)" in text
    with pytest.raises(power.PowerError):
        power.sensed_fixture("vdd vdd 0 1.8\niref  vdd iref 100u\n")


def write_level(tmp_path, mvpp, values):
    path = tmp_path / f"power_{mvpp}.txt"
    path.write_text("".join(f"{name}_{mvpp} = {value:.9e}\n" for name, value in values.items()))
    return path


def test_level_gives_milliwatts(tmp_path):
    values = {"idd": -2e-3, "vdd": 1.8, "iref": 1e-4, "ith": 0.0, "loads": 1.2e-3, "bias": 0.7e-3}
    total, split_mw = power.read_level(write_level(tmp_path, 400, values), 400, ["bias", "loads"])
    assert total == pytest.approx(3.6)
    assert split_mw["loads"] == pytest.approx(2.16)
    assert split_mw["iref"] == pytest.approx(0.18)
    power.check_sum(total, split_mw)


def test_branches_that_miss_the_supply_fail(tmp_path):
    values = {"idd": -2e-3, "vdd": 1.8, "iref": 1e-4, "ith": 0.0, "loads": 1.0e-3, "bias": 0.7e-3}
    total, split_mw = power.read_level(write_level(tmp_path, 400, values), 400, ["bias", "loads"])
    with pytest.raises(power.PowerError):
        power.check_sum(total, split_mw)


def test_missing_or_garbled_level_fails(tmp_path):
    path = write_level(tmp_path, 600, {"idd": -1e-3, "vdd": 1.8, "iref": 1e-4, "ith": 0.0})
    with pytest.raises(power.PowerError):
        power.read_level(path, 600, ["loads"])
    path.write_text("idd_600 = -1e-3\nvdd_600 = x\niref_600 = 0\nith_600 = 0\nloads_600 = 0\n")
    with pytest.raises(power.PowerError):
        power.read_level(path, 600, ["loads"])
    with pytest.raises(power.PowerError):
        power.read_level(tmp_path / "none.txt", 600, [])
