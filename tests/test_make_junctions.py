# ---------------------------------------------------------------------------
# test_make_junctions.py    Tests of the junction model generator
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "ip" / "models"))
import make_junctions  # noqa: E402

KIT_LIKE = """\
.subckt  sky130_fd_pr__model__parasitic__diode_pw2dn a c mult=1
+ area=1 perim=1
Dx a c diodeint area = {area} pj = {perim}
.model diodeint d
+ level = 3
+ cj = {sw_pw_dnw_cj*1e-12}
+ cjsw = 3e-16
+ rs = {900*1e-12}
+ bv = 16
.ends sky130_fd_pr__model__parasitic__diode_pw2dn
"""


def test_every_parameter_but_rs_is_kept():
    pairs = make_junctions.model_parameters(KIT_LIKE, make_junctions.KIT_CELL)
    text = make_junctions.junctions(pairs)
    assert "+ cj = {sw_pw_dnw_cj*1e-12}" in text
    assert "+ bv = 16" in text
    assert "rs =" not in text
    # the subcircuit's own area and perim are not model parameters
    assert "+ perim" not in text


def test_a_model_without_rs_is_refused():
    broken = KIT_LIKE.replace("+ rs = {900*1e-12}\n", "")
    with pytest.raises(ValueError, match="no rs"):
        make_junctions.model_parameters(broken, make_junctions.KIT_CELL)


def test_a_missing_cell_is_refused():
    with pytest.raises(ValueError, match="0 times"):
        make_junctions.model_parameters(KIT_LIKE, "sky130_fd_pr__model__parasitic__diode_ps2dn")


def test_committed_file_matches_the_kit(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), make_junctions.KIT_FILE)
    if not kit.exists():
        pytest.fail(f"the kit's diode models are missing: {kit}")
    out = tmp_path / "junctions.spice"
    assert make_junctions.main(["--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "ip" / "models" / "junctions.spice").read_text()
