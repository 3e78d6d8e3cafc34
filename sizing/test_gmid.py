# ---------------------------------------------------------------------------
# test_gmid.py    Tests of the gm/ID look-up on a small table
# ---------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402


def row(vgs, density, ratio, device="nfet_01v8", temp=27.0, length=1.0):
    return {"device": device, "temp_c": temp, "l_um": length, "vgs": vgs,
            "id_per_um": density, "gm_id": ratio, "gds_id": 0.1,
            "ft_hz": 1e9, "vdsat": 0.1}


# weak inversion plateau below 0.5 V, strong inversion above
TABLE = [
    row(0.4, 1e-8, 19.0),
    row(0.5, 1e-7, 20.0),
    row(0.6, 1e-6, 15.0),
    row(0.7, 1e-5, 10.0),
    row(0.8, 1e-4, 5.0),
    row(0.7, 3e-5, 8.0, temp=105.0),
    row(0.8, 2e-4, 4.0, temp=105.0),
]


def test_grid_point():
    density, vgs = gmid.lookup(TABLE, "nfet_01v8", 27, 1.0, 10.0)
    assert density == pytest.approx(1e-5, rel=1e-9)
    assert vgs == pytest.approx(0.7, abs=1e-9)


def test_between_points_is_geometric_in_current():
    density, vgs = gmid.lookup(TABLE, "nfet_01v8", 27, 1.0, 12.5)
    assert density == pytest.approx(math.sqrt(1e-6 * 1e-5), rel=1e-9)
    assert vgs == pytest.approx(0.65, abs=1e-9)


def test_row_order_does_not_matter():
    forward = gmid.lookup(TABLE, "nfet_01v8", 27, 1.0, 7.0)
    backward = gmid.lookup(TABLE[::-1], "nfet_01v8", 27, 1.0, 7.0)
    assert forward == pytest.approx(backward)
    assert forward[1] == pytest.approx(0.76, abs=1e-9)


def test_temperature_selects_its_own_rows():
    density, _ = gmid.lookup(TABLE, "nfet_01v8", 105, 1.0, 6.0)
    assert density == pytest.approx(math.sqrt(3e-5 * 2e-4), rel=1e-9)


def test_missing_device_raises():
    with pytest.raises(KeyError):
        gmid.lookup(TABLE, "pfet_01v8", 27, 1.0, 10.0)


def test_missing_length_raises():
    with pytest.raises(KeyError):
        gmid.lookup(TABLE, "nfet_01v8", 27, 0.5, 10.0)


@pytest.mark.parametrize("ratio", [4.0, 20.5, 25.0])
def test_out_of_range_ratio_raises(ratio):
    with pytest.raises(ValueError):
        gmid.lookup(TABLE, "nfet_01v8", 27, 1.0, ratio)


def test_branch_stops_at_first_peak_from_the_top():
    # a dip in weak inversion, as the pfet shows, ends the usable branch
    bumpy = [row(0.5, 1e-8, 21.0), row(0.6, 1e-7, 14.0), row(0.7, 1e-6, 15.0),
             row(0.8, 1e-5, 10.0)]
    assert gmid.lookup(bumpy, "nfet_01v8", 27, 1.0, 14.5)[1] == pytest.approx(0.71)
    with pytest.raises(ValueError):
        gmid.lookup(bumpy, "nfet_01v8", 27, 1.0, 18.0)


def test_table_file_round_trip(tmp_path):
    path = tmp_path / "nfet_01v8.csv"
    gmid.write_table(path, TABLE)
    assert path.read_text().startswith(gmid.HEADER)
    assert gmid.lookup(str(path), "nfet_01v8", 27, 1.0, 10.0) == pytest.approx((1e-5, 0.7))


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("# generated\ndevice,vgs\nnfet_01v8,0.7\n")
    with pytest.raises(gmid.GmidError):
        gmid.read_table(str(path))
    path.write_text(path.read_text().replace("device,vgs\nnfet_01v8,0.7",
                                             ",".join(gmid.COLUMNS) + "\nnfet_01v8,27,1,x,1,1,1,1,1"))
    with pytest.raises(gmid.GmidError):
        gmid.read_table(str(path))


def test_missing_file_raises(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.read_table(str(tmp_path / "none.csv"))


def test_junctions_of_four_fingers():
    geometry = gmid.junctions(20, 4)
    assert geometry["ad"] == pytest.approx(2.9)
    assert geometry["as"] == pytest.approx(4.35)
    assert geometry["pd"] == pytest.approx(21.16)
    assert geometry["ps"] == pytest.approx(31.74)


def test_unknown_device_exits_non_zero(tmp_path):
    with pytest.raises(SystemExit) as stop:
        gmid.main(["--out", str(tmp_path), "--devices", "nfet_3v3"])
    assert stop.value.code != 0
