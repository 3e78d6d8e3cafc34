# ---------------------------------------------------------------------------
# sources.py    Noise classes of the mixer's devices by their nets
# ---------------------------------------------------------------------------
"""Sorts every noise source of a run into the classes of the noise budget
by the nets on its terminals, never by its instance name: in the extracted
core every finger is a device such as xdut.xcore.x48.

A net is placed as (block, name): a net of one of the core's blocks (the
extracted core writes it xbd_p_g1, the schematic xbd_p.g1), a net of the
core itself, a net of the mixer or of another of its blocks, or a bench net.
The core's schematic (ip/core.sp) names its nets and its blocks; a net of
the extracted core that it does not name is a piece of a resistor chain and
takes the named nets at the chain's ends.
"""

from .equations import ModelError
from .netlist import ROOT, logical_lines, subcircuits

# classes of the budget, in print order
CLASSES = (
    ("source", "the 50 ohm source"),
    ("lsection", "the L-section's loss resistance"),
    ("gatebias", "the gate bias resistors and the input coupling"),
    ("pair", "the pair and its degeneration"),
    ("tail", "the tail and the bias replicas"),
    ("bleeders", "pfets with a drain on d_p or d_n"),
    ("switch_flicker", "the switches' flicker"),
    ("switch_white", "the switches' white noise"),
    ("wells", "the wells and the bulk drivers"),
    ("loads", "the loads and the followers"),
    ("other", "everything else"),
)
NAMES = tuple(name for name, _ in CLASSES)

# nets of each role, as (block, net); block "" is the core's own net
PAIR_GATES = (("", "g_p"), ("", "g_n"))
PAIR_DRAINS = (("", "d_p"), ("", "d_n"))
PAIR_SOURCES = (("", "s_p"), ("", "s_n"))
SWITCH_GATES = (("xquad", "lg_p"), ("xquad", "lg_n"))
OUTPUTS = (("mixer", "out_p"), ("mixer", "out_n"))
BIAS_NETS = (("", "tail"), ("", "vg"), ("", "vlob"), ("bench", "iref"))
# blocks, by subcircuit, whose own nets are bias nets
BIAS_BLOCKS = ("gm",)
WELL_NETS = (("mixer", "pw_p"), ("mixer", "pw_n"))
IF_NETS = (("bench", "if_p"), ("bench", "if_n"))
SUPPLIES = (("bench", "vdd"), ("bench", "0"))

# blocks whose every device is one class, by subcircuit
# (the transconductor's block is not one: its pair, gate bias and replicas
# differ, and only its inner nets mark the replicas)
BLOCK_CLASSES = {"bulkdrv": "wells", "drvbias": "wells", "wells": "wells", "ifbuf": "loads",
                 "envdet": "other", "strongarm": "other"}

# bench elements of the fixture, by name; the rest are other
BENCH_CLASSES = {"rrf_p": "source", "rrf_n": "source", "rsec_p": "lsection", "rsec_n": "lsection"}

CORE = "xdut.xcore"
MIXER = "xdut"


# ---------------------------------------------------------------------------
# Places of nets
# ---------------------------------------------------------------------------

def core_layout(path=ROOT / "ip" / "core.sp"):
    """The core's own nets and its blocks {instance: subcircuit}, from its
    schematic."""
    definitions = subcircuits(logical_lines(path.read_text()))
    if "core" not in definitions:
        raise ModelError(f"{path} defines no core")
    ports, body = definitions["core"]
    nets, blocks = set(ports), {}
    for words in body:
        terms = [word.lower() for word in words[1:] if "=" not in word]
        if words[0].lower().startswith("x") and terms:
            blocks[words[0].lower()] = terms[-1]
            nets.update(terms[:-1])
    return nets, blocks


def mixer_blocks(above):
    """{instance: subcircuit} of the mixer's own blocks."""
    definitions = subcircuits(logical_lines(above))
    if "mixer" not in definitions:
        raise ModelError("the levels above hold no mixer subcircuit")
    found = {}
    for words in definitions["mixer"][1]:
        terms = [word.lower() for word in words[1:] if "=" not in word]
        if words[0].lower().startswith("x") and terms:
            found[words[0].lower()] = terms[-1]
    return found


def place(net, core_nets, core_blocks, blocks):
    """(block, name) of a flat net; block None marks a net that the core's
    schematic does not name."""
    net = net.lower()
    if net.startswith(CORE + "."):
        local = net[len(CORE) + 1:]
        head = local.split(".", 1)
        if len(head) == 2 and head[0] in core_blocks:
            return head[0], head[1]
        if local in core_nets:
            return "", local
        for block in sorted(core_blocks, key=len, reverse=True):
            if local.startswith(block + "_"):
                return block, local[len(block) + 1:]
        return None, local
    if net.startswith(MIXER + "."):
        local = net[len(MIXER) + 1:]
        head = local.split(".", 1)
        if len(head) == 2 and head[0] in blocks:
            return head[0], head[1]
        return "mixer", local
    return "bench", net


def resolve_chains(devices, placed):
    """Places of unnamed nets, from the named nets that resistor chains
    reach from them; supplies count as ends. Fails on an unnamed net that
    reaches none."""
    links = {}
    for path, (model, nets) in devices.items():
        if "res" in model and len(nets) >= 2:
            first, second = nets[0], nets[1]
            links.setdefault(first, set()).add(second)
            links.setdefault(second, set()).add(first)
    resolved = {}
    for net, where in placed.items():
        if where[0] is not None:
            continue
        seen, todo, ends = {net}, [net], set()
        while todo:
            for other in links.get(todo.pop(), ()):
                if other in seen:
                    continue
                seen.add(other)
                if placed[other][0] is None:
                    todo.append(other)
                else:
                    ends.add(placed[other])
        if not ends:
            raise ModelError(f"the core's net {where[1]} has no name and reaches no named net through resistors")
        resolved[net] = ends
    return resolved


# ---------------------------------------------------------------------------
# Classes
# ---------------------------------------------------------------------------

def _kind(model):
    model = model.lower()
    if "nfet" in model:
        return "nfet"
    if "pfet" in model:
        return "pfet"
    if "res" in model or model == "r":
        return "res"
    if "cap" in model or model == "c":
        return "cap"
    if "diode" in model or model in ("d", "pw2dn_jn"):
        return "diode"
    return model


class Classifier:
    """Class of each mixer device and bench element, from its nets."""

    def __init__(self, devices, above, core_schematic=ROOT / "ip" / "core.sp"):
        """devices: {instance path: (kit model, [flat nets])}."""
        self.core_nets, self.core_blocks = core_layout(core_schematic)
        self.blocks = mixer_blocks(above)
        self.devices = devices
        self.placed = {}
        for _, nets in devices.values():
            for net in nets:
                self.placed.setdefault(net, place(net, self.core_nets, self.core_blocks, self.blocks))
        self.chains = resolve_chains(devices, self.placed)
        self.known = {}

    def places(self, net):
        """Every place that a net stands for: its own, or its chain's ends."""
        if net in self.chains:
            return self.chains[net]
        return {self.placed.get(net) or place(net, self.core_nets, self.core_blocks, self.blocks)}

    def _block_class(self, places):
        for block, _ in places:
            cell = self.core_blocks.get(block) or self.blocks.get(block)
            if cell in BLOCK_CLASSES:
                return BLOCK_CLASSES[cell]
        return None

    def device_class(self, path):
        """Class of one mixer device; switches give "switch", which the
        noise component splits into flicker and white."""
        if path not in self.known:
            self.known[path] = self._device_class(path)
        return self.known[path]

    def _device_class(self, path):
        if path not in self.devices:
            raise ModelError(f"no device {path} in the netlist")
        model, nets = self.devices[path]
        kind = _kind(model)
        if kind in ("nfet", "pfet"):
            if len(nets) < 3:
                raise ModelError(f"{path} ({model}) has {len(nets)} nets, not drain, gate and source")
            drain, gate, source = (self.places(net) for net in nets[:3])
            ends = drain | source
            terminals = drain | gate | source
        else:
            if len(nets) < 2:
                raise ModelError(f"{path} ({model}) has {len(nets)} nets")
            ends = self.places(nets[0]) | self.places(nets[1])
            terminals, gate = ends, set()

        # a device with every terminal on one net carries nothing
        if kind in ("nfet", "pfet") and len(set(nets[:3])) == 1:
            return "other"
        # the mixer's other blocks are schematics: the block that holds the
        # device names it, whatever its nets
        parts = path.split(".")
        if len(parts) > 2 and parts[0] == MIXER and parts[1] != CORE.split(".")[1]:
            cell = self.blocks.get(parts[1])
            if cell in BLOCK_CLASSES:
                return BLOCK_CLASSES[cell]
        found = self._block_class(terminals)
        if found:
            return found
        if ends & set(WELL_NETS):
            return "wells"
        if kind == "nfet" and gate & set(PAIR_GATES) and ends & set(PAIR_DRAINS):
            return "pair"
        if kind == "nfet" and gate & set(SWITCH_GATES) and ends & set(PAIR_DRAINS) and ends & set(OUTPUTS):
            return "switch"
        # degeneration: its noise is differential, as the pair's
        if kind == "res" and ends & set(PAIR_SOURCES):
            return "pair"
        if kind == "pfet" and ends & set(PAIR_DRAINS):
            return "bleeders"
        if kind == "res" and ends & set(PAIR_DRAINS) and ends & {("bench", "vdd")}:
            return "bleeders"
        if kind in ("res", "cap") and ends & set(PAIR_GATES):
            return "gatebias"
        if kind in ("res", "cap") and ends & set(SWITCH_GATES):
            return "other"
        if ends & (set(OUTPUTS) | set(IF_NETS)):
            return "loads"
        # the tail, the replicas and their mirrors: on bias nets, the supplies,
        # and the core's own nets or a bias block's other than the signal's;
        # a bias fet may sense the pair's gates, as the bleed enable does,
        # since no signal current flows in its channel
        signal = set(PAIR_GATES) | set(PAIR_DRAINS)
        checked = terminals
        if kind in ("nfet", "pfet") and gate <= set(PAIR_GATES):
            checked = ends
        bias = [where in BIAS_NETS or where in SUPPLIES or self.core_blocks.get(where[0]) in BIAS_BLOCKS
                or (where[0] == "" and where not in signal) for where in checked]
        if all(bias) and not checked <= set(SUPPLIES):
            return "tail"
        raise ModelError(f"cannot classify {path} ({model}) on nets {', '.join(nets)}: "
                         "no class of the noise budget takes it")

    def source_class(self, source, component=""):
        """Class of a noise source: a mixer device or a bench element."""
        if source in self.devices:
            found = self.device_class(source)
            if found == "switch":
                return "switch_flicker" if component.endswith("1overf") else "switch_white"
            return found
        return BENCH_CLASSES.get(source, "other")
