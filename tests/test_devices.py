# ---------------------------------------------------------------------------
# test_devices.py    Only the specification's devices in the IP netlists
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from model.netlist import logical_lines

IP = Path(__file__).resolve().parents[1] / "ip"

# the specification's devices and the kit's junction models
ALLOWED = re.compile(r"sky130_fd_pr__(nfet_01v8|pfet_01v8|res_high_po|cap_mim_m3_1"
                     r"|model__parasitic__diode_[a-z0-9]+)")


def instance_models(text):
    """{model: [instance]} of every subcircuit instance in a netlist."""
    found = {}
    for line in (line.strip() for line in logical_lines(text)):
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() != "x" or len(words) < 3:
            continue
        found.setdefault(words[-1].lower(), []).append(words[0])
    return found


def defined(text):
    """Names of the subcircuits that a netlist defines."""
    return {line.split()[1].lower() for line in logical_lines(text) if line.lower().lstrip().startswith(".subckt")}


def outside_set(texts):
    """Instance models that are neither a project subcircuit nor an allowed
    kit device, with the instances that use them."""
    own = set().union(*(defined(text) for text in texts))
    bad = {}
    for text in texts:
        for model, names in instance_models(text).items():
            if model in own or ALLOWED.fullmatch(model):
                continue
            bad.setdefault(model, []).extend(names)
    return bad


def ip_texts():
    paths = sorted(IP.glob("*.sp")) + sorted((IP / "models").glob("*.spice"))
    assert paths, f"no netlists under {IP}"
    return [path.read_text() for path in paths]


def test_ip_uses_only_the_specification_devices():
    bad = outside_set(ip_texts())
    assert not bad, f"devices outside the specification's set: {bad}"


def test_every_ip_instance_is_read():
    # the core's three blocks and both drivers must be found as instances
    models = {}
    for text in ip_texts():
        for model, names in instance_models(text).items():
            models.setdefault(model, []).extend(names)
    assert len(models.get("bulkdrv", [])) == 2
    assert {"gm", "quad"} <= set(models)
    assert len(models.get("sky130_fd_pr__nfet_01v8", [])) > 10


@pytest.mark.parametrize("device", ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
                                    "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__res_xhigh_po_0p35",
                                    "sky130_fd_pr__cap_mim_m3_2", "nokit_nfet"])
def test_a_device_outside_the_set_is_found(device):
    text = f""".subckt drv a y vdd vss
xmn y a vss vss {device} w=10 l=0.15
+ nf=2
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.35 nf=2
.ends drv
"""
    assert outside_set([text]) == {device: ["xmn"]}


def test_comments_and_own_subcircuits_are_not_devices():
    text = """.subckt top a y vdd vss
* xbad a y sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xdrv a y vdd vss drv
.ends top
.subckt drv a y vdd vss
xr a y vss sky130_fd_pr__res_high_po w=0.35 l=2
xd vss a sky130_fd_pr__model__parasitic__diode_ps2dn area=1 perim=4
.ends drv
"""
    assert outside_set([text]) == {}
