# ---------------------------------------------------------------------------
# power.py    Supply power and its split by branch
# ---------------------------------------------------------------------------
"""Runs the whole mixer at both LO levels with the bulk drive on and prints
the supply power, LO excluded, with the share of every supply branch.

Each branch's supply pin is moved onto a net of its own, fed from vdd by a
zero-volt source, in a copy of the netlist that signoff hands over, so the
drawn cells keep no probe and the split holds on an extracted core. A
device is put in a branch by its nets (see BRANCH_RULES); the bench's own
reference currents iref and ith are drawn from vdd and counted apart.

    python3 benches/power.py            (as a signoff command bench)
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.equations import ModelError  # noqa: E402
from model.netlist import bench_arguments, levels_above, logical_lines  # noqa: E402

LEVELS_MVPP = (400, 600)
WINDOW = (40e-9, 60.4918e-9)
STOP = 60.5e-9
STEP = 4e-12
SUM_TOLERANCE = 0.005
BENCH_SOURCES = ("iref", "ith")


class PowerError(Exception):
    """The netlist could not be split, or a run could not be read."""


# ---------------------------------------------------------------------------
# Branches
# ---------------------------------------------------------------------------
# Rules are tried in order on each device with a terminal on a subcircuit's
# vdd: (branch, test on the cell name, the device's model and its nets).

def _drain_on_sources(model, nets):
    # an extracted device may list its source first
    return "pfet" in model and len(nets) > 2 and bool({nets[0], nets[2]} & {"d_p", "d_n"})


def _in_driver(cell, nets):
    return cell == "bulkdrv" or cell == "drvbias" or any(net.startswith(("xbd_", "xdb_")) for net in nets)


def _load(model, nets):
    return "res_" in model and any(net in ("out_p", "out_n") for net in nets)


BLOCK_BRANCH = {"gm": "bias", "core": "bias", "quad": "quad", "ifbuf": "followers",
                "envdet": "detector", "strongarm": "comparator", "wells": "wells"}


def branch(cell, model, nets):
    """Branch of one device of subcircuit cell with its model and nets."""
    if _drain_on_sources(model, nets):
        return "bleeders"
    if _in_driver(cell, nets):
        return "drivers"
    if _load(model, nets):
        return "loads"
    if cell in BLOCK_BRANCH:
        return BLOCK_BRANCH[cell]
    raise PowerError(f"a device of {cell} on vdd belongs to no branch")


def device_terms(words):
    """(nets, model) of a device line: kit subcircuits, R, C, D and M lines."""
    plain = [word.lower() for word in words if "=" not in word]
    kind = plain[0][0]
    if kind == "x":
        return plain[1:-1], plain[-1]
    if kind == "m":
        return plain[1:5], plain[5] if len(plain) > 5 else ""
    if kind in "rcd":
        return plain[1:3], plain[3] if len(plain) > 3 and kind == "d" else "res_" if kind == "r" else ""
    return [], ""


def split_supplies(text, own):
    """The netlist with every vdd terminal of a device moved onto its branch's
    net, and {(cell, branch)} of the sense sources added.

    own names the project's subcircuits: an instance of one keeps vdd, since
    its own devices are split inside it.
    """
    lines, found, cell, ports = [], set(), None, []
    for line in logical_lines(text):
        words = line.split()
        lowered = words[0].lower()
        if lowered == ".subckt":
            cell = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif lowered == ".ends":
            if cell and "vdd" in ports:
                for name in sorted(label for owner, label in found if owner == cell):
                    lines.append(f"vsense_{name} vdd vdd_{name} dc 0")
            cell, ports = None, []
        elif cell and "vdd" in ports and lowered[0] in "xmrcd":
            nets, model = device_terms(words)
            if "vdd" in nets and model not in own and not (lowered[0] == "c" or "cap_mim" in model):
                label = branch(cell, model, nets)
                found.add((cell, label))
                line = " ".join(f"vdd_{label}" if word.lower() == "vdd" else word for word in words)
        lines.append(line)
    return "\n".join(lines) + "\n", found


def sense_paths(text, found, top="mixer", path="xdut"):
    """{branch: [current vector]} of every sense source under the top cell,
    found by following the project's instances down from it."""
    bodies, cell = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            cell = words[1].lower()
            bodies[cell] = []
        elif words[0].lower() == ".ends":
            cell = None
        elif cell:
            bodies[cell].append([word.lower() for word in words if "=" not in word])
    currents = {}

    def walk(cell, where):
        for owner, label in found:
            if owner == cell:
                currents.setdefault(label, []).append(f"i(v.{where}.vsense_{label})")
        for words in bodies.get(cell, []):
            if words[0].startswith("x") and words[-1] in bodies:
                walk(words[-1], f"{where}.{words[0]}")

    if top not in bodies:
        raise PowerError(f"the netlist holds no {top} subcircuit")
    walk(top, path)
    if not currents:
        raise PowerError("no supply branch was found under the mixer")
    return currents


# ---------------------------------------------------------------------------
# Deck and run
# ---------------------------------------------------------------------------

def sensed_fixture(fixture):
    """The fixture with each bench reference fed from vdd through a sense
    source of its own."""
    lines = []
    for line in fixture.splitlines():
        words = line.split()
        if words and words[0].lower() in BENCH_SOURCES:
            if len(words) < 3 or words[1].lower() != "vdd":
                raise PowerError(f"the fixture's {words[0]} is not drawn from vdd")
            name = words[0].lower()
            lines += [f"vsense_{name} vdd vdd_{name} dc 0", " ".join([words[0], f"vdd_{name}", *words[2:]])]
            continue
        lines.append(line)
    found = [name for name in BENCH_SOURCES if f"vsense_{name} " in "\n".join(lines)]
    if found != list(BENCH_SOURCES):
        raise PowerError(f"the fixture lacks {', '.join(set(BENCH_SOURCES) - set(found))}")
    return "\n".join(lines) + "\n"


def deck(header, netlist, fixture, currents):
    lines = ["power: supply power by branch", f".include {header}", netlist, sensed_fixture(fixture),
             ".control", "set num_threads=1",
             "save i(vdd) v(vdd) " + " ".join(f"i(vsense_{name})" for name in BENCH_SOURCES) + " "
             + " ".join(vector for vectors in currents.values() for vector in vectors)]
    start, end = WINDOW
    for mvpp in LEVELS_MVPP:
        lines += [f"alterparam lo_vpp = {mvpp / 1000}", "reset",
                  f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
                  f"meas tran idd_{mvpp} avg i(vdd) from={start:g} to={end:g}",
                  f"meas tran vdd_{mvpp} avg v(vdd) from={start:g} to={end:g}"]
        for name in BENCH_SOURCES:
            lines.append(f"meas tran {name}_{mvpp} avg i(vsense_{name}) from={start:g} to={end:g}")
        for label, vectors in sorted(currents.items()):
            lines.append(f"let sum_{label} = " + " + ".join(vectors))
            lines.append(f"meas tran {label}_{mvpp} avg sum_{label} from={start:g} to={end:g}")
        names = ["idd", "vdd", *BENCH_SOURCES, *sorted(currents)]
        lines.append("print " + " ".join(f"{name}_{mvpp}" for name in names) + f" > power_{mvpp}.txt")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_level(path, mvpp, branches):
    """Supply power and the power of each branch, in mW, from one level's print."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"{path} is missing: the run did not write it")
    text = path.read_text()
    values = {}
    for name, value in re.findall(r"(?m)^\s*(\S+)_%d\s*=\s*(\S+)\s*$" % mvpp, text):
        try:
            values[name] = float(value)
        except ValueError:
            raise PowerError(f"{path}: {name} is not a number") from None
    wanted = ["idd", "vdd", *BENCH_SOURCES, *branches]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise PowerError(f"{path} lacks {', '.join(missing)}")
    supply = values["vdd"]
    total = -values["idd"] * supply * 1e3
    split = {name: values[name] * supply * 1e3 for name in (*BENCH_SOURCES, *branches)}
    return total, split


def check_sum(total, split):
    """The branches must add up to the supply's own current."""
    if total <= 0:
        raise PowerError(f"the supply delivers {total:.4g} mW")
    if abs(sum(split.values()) - total) > SUM_TOLERANCE * total:
        raise PowerError(f"the branches add to {sum(split.values()):.4g} mW against {total:.4g} mW from the supply")


def main(argv=None):
    try:
        args = bench_arguments("supply power by branch", argv)
        cells = Path(args.netlist).read_text()
        own_cells = {line.split()[1].lower() for line in logical_lines(cells) if line.lower().startswith(".subckt ")}
        above = levels_above(ROOT / "ip" / "mixer.sp", own_cells)
        netlist = cells + "\n" + above
        own = {line.split()[1].lower() for line in logical_lines(netlist) if line.lower().startswith(".subckt ")}
        netlist, found = split_supplies(netlist, own)
        currents = sense_paths(netlist, found)
        fixture = (ROOT / "benches" / "fixture.sp").read_text()
        folder = Path(args.dir)
        (folder / "power.sp").write_text(deck(Path(args.header).resolve(), netlist, fixture, currents))
        run = subprocess.run(["ngspice", "-b", "power.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "power.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"(?mi)^\s*error", run.stdout + run.stderr):
            raise PowerError(f"ngspice failed; see {folder / 'power.log'}")
        results = {}
        for mvpp in LEVELS_MVPP:
            total, split = read_level(folder / f"power_{mvpp}.txt", mvpp, sorted(currents))
            check_sum(total, split)
            results[mvpp] = (total, split)
    except (OSError, PowerError, ModelError) as error:
        print(f"power.py: {error}", file=sys.stderr)
        return 1
    for mvpp, (total, _) in results.items():
        print(f"power_{mvpp}_mw = {total:.4f}")
    worst = max(results, key=lambda level: results[level][0])
    total, split = results[worst]
    print(f"power_mw = {total:.4f}")
    print(f"split_lo_mvpp = {worst}")
    for name, value in sorted(split.items()):
        print(f"power_{name}_mw = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
