# ---------------------------------------------------------------------------
# netlist.py    Cells, levels above and flat device nets
# ---------------------------------------------------------------------------
"""Reads the cells that signoff hands over and the project's levels above
them, and finds every kit device of the mixer with the flat nets of its
terminals, so that a noise source can be traced to its drain and source."""

import argparse
import os
from pathlib import Path

from .equations import ModelError

ROOT = Path(__file__).resolve().parents[1]
KIT_PREFIX = "sky130_fd_pr__"


def logical_lines(text):
    """SPICE lines with their + continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    return lines


def subcircuits(lines):
    """{name: (ports, body lines)} of every subcircuit in a list of lines."""
    found, name = {}, None
    for line in lines:
        words = line.split()
        lowered = words[0].lower()
        if lowered == ".subckt":
            name = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[name] = (ports, [])
        elif lowered == ".ends":
            name = None
        elif name:
            found[name][1].append(words)
    return found


def levels_above(path, defined, seen=()):
    """A project file with its includes read in, less every subcircuit that
    the cells define."""
    path = Path(path)
    if path in seen:
        raise ModelError(f"{path} includes itself")
    kept, skipping = [], False
    for line in logical_lines(path.read_text()):
        lowered = line.strip().lower()
        if lowered.startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            kept.append(levels_above(path.parent / target, defined, (*seen, path)))
        elif lowered.startswith(".subckt ") and line.split()[1].lower() in defined:
            skipping = True
        elif skipping and lowered.startswith(".ends"):
            skipping = False
        elif not skipping:
            kept.append(line)
    return "\n".join(kept)


def kit_devices(definitions, cell, path, nets):
    """[(instance path, kit model, [flat nets])] under one instance of a cell.

    Instances of project subcircuits are followed down; an instance of a kit
    subcircuit is a device. nets maps the cell's ports to flat net names.
    """
    ports, body = definitions[cell]
    if len(ports) != len(nets):
        raise ModelError(f"{path} has {len(nets)} nets for the {len(ports)} ports of {cell}")
    local = dict(zip(ports, nets))
    devices = []
    for words in body:
        name = words[0].lower()
        if name[0] in "rdm":
            terms = [word.lower() for word in words[1:4] if "=" not in word]
            devices.append((f"{path}.{name}", name[0], [local.get(net, f"{path}.{net}") for net in terms]))
            continue
        if not name.startswith("x"):
            continue
        terms = [word.lower() for word in words[1:] if "=" not in word]
        model, terms = terms[-1], terms[:-1]
        flat = [local.get(net, f"{path}.{net}") for net in terms]
        where = f"{path}.{name}"
        if model.startswith(KIT_PREFIX):
            devices.append((where, model, flat))
        elif model in definitions:
            devices += kit_devices(definitions, model, where, flat)
    return devices


def mixer_devices(cells, above):
    """Every kit device of the mixer instance xdut, with its flat nets."""
    definitions = subcircuits(logical_lines(cells) + logical_lines(above))
    if "mixer" not in definitions:
        raise ModelError("the levels above hold no mixer subcircuit")
    ports = definitions["mixer"][0]
    nets = ["0" if port == "vss" else port for port in ports]
    return kit_devices(definitions, "mixer", "xdut", nets)


def instance_cells(definitions, cell="mixer", path="xdut"):
    """{instance path: cell} of every project subcircuit instance under one
    instance, itself included."""
    found = {path: cell}
    for words in definitions[cell][1]:
        name = words[0].lower()
        if not name.startswith("x"):
            continue
        terms = [word.lower() for word in words[1:] if "=" not in word]
        if terms and not terms[-1].startswith(KIT_PREFIX) and terms[-1] in definitions:
            found.update(instance_cells(definitions, terms[-1], f"{path}.{name}"))
    return found


# ---------------------------------------------------------------------------
# Gate offset copy
# ---------------------------------------------------------------------------

def gate_offset_copy(cells, above, groups, values):
    """The cells with one voltage source in series with the gates of each
    group of kit MOSFETs, and the flat name of each source.

    groups maps a label to the instance paths of its fingers, all in one
    subcircuit that the mixer instantiates once and that the cells define;
    values maps the label to the source's value ("dc 0 ac 0", "pwl(...)").
    The source's + side is the fingers' new gate net, so a positive value
    raises their gates.
    """
    definitions = subcircuits(logical_lines(cells) + logical_lines(above))
    if "mixer" not in definitions:
        raise ModelError("the levels above hold no mixer subcircuit")
    defined_in_cells = set(subcircuits(logical_lines(cells)))
    placed = instance_cells(definitions)
    edits, added, names = {}, {}, {}
    for label, paths in groups.items():
        if not paths:
            raise ModelError(f"the gate offset {label} has no devices")
        parents = {path.rsplit(".", 1)[0] for path in paths}
        if len(parents) != 1 or next(iter(parents)) not in placed:
            raise ModelError(f"the fingers of gate offset {label} are not in one instance")
        parent = next(iter(parents))
        cell = placed[parent]
        if cell not in defined_in_cells or list(placed.values()).count(cell) != 1:
            raise ModelError(f"gate offset {label}: {cell} is not a cell instantiated once")
        body = {words[0].lower(): words for words in definitions[cell][1]}
        gates = set()
        for path in paths:
            words = body.get(path.rsplit(".", 1)[1])
            if words is None or len(words) < 6:
                raise ModelError(f"gate offset {label}: no MOSFET {path} in {cell}")
            gates.add(words[2].lower())
        if len(gates) != 1:
            raise ModelError(f"the fingers of gate offset {label} do not share one gate net")
        gate = gates.pop()
        source = f"vgo_{label}"
        moved = f"{gate}_go_{label}"
        for path in paths:
            edits[(cell, path.rsplit(".", 1)[1])] = (gate, moved)
        added.setdefault(cell, []).append(f"{source} {moved} {gate} {values[label]}")
        names[label] = f"v.{parent}.{source}"

    lines, within, done = [], None, set()
    for raw in cells.splitlines():
        words = raw.split()
        lowered = words[0].lower() if words else ""
        if lowered == ".subckt" and len(words) > 1:
            within = words[1].lower()
        elif lowered == ".ends" and within:
            lines += added.get(within, [])
            within = None
        elif within and (within, lowered) in edits:
            gate, moved = edits[(within, lowered)]
            if len(words) < 3 or words[2].lower() != gate:
                raise ModelError(f"{lowered} in {within} does not carry its gate on its first line")
            words[2] = moved
            raw = " ".join(words)
            done.add((within, lowered))
        lines.append(raw)
    if done != set(edits):
        raise ModelError("the gate offset copy missed a finger")
    return "\n".join(lines) + "\n", names


def is_extracted(cells):
    """True when the core comes as one flat extracted cell."""
    definitions = subcircuits(logical_lines(cells))
    if "core" not in definitions:
        raise ModelError("the cells hold no core")
    return "quad" not in definitions and "xquad_lg_p" in cells.lower()


def core_net(extracted, block, net):
    """Flat name of a net inside one of the core's blocks."""
    return f"xdut.xcore.{block}_{net}" if extracted else f"xdut.xcore.{block}.{net}"


def bench_arguments(description, argv=None):
    """Netlist, header and folder of a command bench, from signoff's
    environment or the command line; both files are needed."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if not args.netlist or not args.header:
        raise ModelError("no netlist or header: run as a signoff command bench, or give --netlist and --header")
    return args
