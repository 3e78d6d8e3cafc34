# ---------------------------------------------------------------------------
# runs.py    Block runs of the model in ngspice
# ---------------------------------------------------------------------------
"""Writes and runs the model's block decks, and reads what they leave.

Every deck includes the corner's header and the cells that signoff hands
over, and the project's levels above them; nothing is cached between runs.
"""

import math
import re
import subprocess
from pathlib import Path

from .equations import ModelError
from .netlist import ROOT, core_net

F_LO = 2.44e9
PERIOD = 1 / F_LO
STEPS_PER_PERIOD = 64
SETTLE = 40e-9
PERIODS = 4
F_IF = 2e6
# well below the IF filter, and high enough that the 1 H holds of the
# frozen nodes stay open (628 kohm)
F_IF_LOW = 100e3
LO_VPP = 0.6
SOURCE_OHM = 50.0

# frozen nodes of each phase: switch gates first (lg_p, then lg_n), the
# AC-coupled inputs of each bulk driver, wells
SWITCH_GATE_NETS = ("lg_p", "lg_n")
DRIVER_GATE_NETS = ("gn1", "gp1", "gn2", "gp2")
DRIVER_BLOCKS = ("xbd_p", "xbd_n")
FROZEN_BLOCKS = (tuple(("xquad", net) for net in SWITCH_GATE_NETS)
                 + tuple((block, net) for block in DRIVER_BLOCKS for net in DRIVER_GATE_NETS))
WELLS = ("xdut.pw_p", "xdut.pw_n")

# running quad: segments after the settling, each a guard and a window
# The differential output current settles within one LO period of an RF or
# gate offset step (ss_hot, extracted core), so one guard period serves.
# Amplitudes are of the differential drain current; eight phases part the
# third-order term's first harmonic from its third.
RF_AMPLITUDES = (0.1e-3, 0.2e-3, 0.3e-3)
RF_PHASES = 8
GATE_STEP = 10e-3
GUARD_PERIODS = 1
WINDOW_PERIODS = 3
RUN_EDGE = 20e-12


def frozen_nodes(extracted):
    """Flat names of the nodes that each frozen phase holds."""
    return [core_net(extracted, block, net) for block, net in FROZEN_BLOCKS] + list(WELLS)


# ---------------------------------------------------------------------------
# Running and reading
# ---------------------------------------------------------------------------

def run(folder, name, text):
    """Runs one deck in batch mode; any ngspice error fails the model."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error", log) or "simulation(s) aborted" in log:
        raise ModelError(f"ngspice failed on {name}.sp; see {folder / (name + '.log')}")


def read_values(path, wanted=()):
    """{name: value} from the 'name = value' lines of a print."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing: the run did not write it")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ModelError(f"{path}: line {number} is not 'name = value'")
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}: line {number} holds a value that is not a number") from None
    missing = [name for name in wanted if name.lower() not in values]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return values


def read_table(path, columns):
    """{column: [values]} from a wrdata file written with its vector names.

    The file must hold exactly the columns asked for, in order, after the
    scale, and finite numbers in every row.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing: the run did not write it")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise ModelError(f"{path}: no data rows")
    names = [name.lower() for name in rows[0]]
    if names[1:] != [column.lower() for column in columns]:
        raise ModelError(f"{path}: columns {rows[0][1:]}, not {list(columns)}")
    table = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise ModelError(f"{path}: line {number} has {len(row)} values, not {len(names)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise ModelError(f"{path}: line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}: line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            table[name].append(value)
    return table


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def mixer_deck(title, header, cells, above, body, control):
    """A deck of the whole mixer in the benches' fixture."""
    fixture = (ROOT / "benches" / "fixture.sp").read_text()
    lines = [f"model: {title}", f".include {header}", cells, above, fixture,
             "* detector held at rest, as in normal operation",
             ".param det_a=0 det_b=0",
             *body, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(header, cells, above):
    """Deck for the rest levels of the IF outputs and the bias pin."""
    control = ["op", "print v(xdut.out_p) v(xdut.out_n) v(iref) v(xdut.xcore.g_p) v(xdut.xcore.g_n) > op.txt"]
    return mixer_deck("operating point", header, cells, above, [".param lo_vpp=0"], control)


def switching(header, cells, above, extracted, out_level, gate_current, out_steps):
    """Deck for the switching function: two transients with the LO running
    and a small differential gate offset of each sign, the quad's outputs
    held at their rest levels so that their currents can be read; then two
    for each output step with the held outputs moved apart by it, each
    way, for the conductance that the loads and the running quad present
    to the IF and its third-order term."""
    nodes = frozen_nodes(extracted)
    step = PERIOD / STEPS_PER_PERIOD
    stop = SETTLE + PERIODS * PERIOD
    body = [f".param lo_vpp={LO_VPP}",
            "* outputs held, gate offset by a current into the 25 kohm bias",
            f"vhold_p xdut.out_p 0 dc {out_level[0]:.6g}",
            f"vhold_n xdut.out_n 0 dc {out_level[1]:.6g}",
            "igo xdut.xcore.g_n xdut.xcore.g_p dc 0"]
    saved = " ".join(f"v({node})" for node in nodes)
    control = [f"save i(vhold_p) i(vhold_n) v(xdut.xcore.g_p) v(xdut.xcore.g_n) {saved}"]
    names = [f"f{index}" for index in range(len(nodes))]
    cases = [("plus", gate_current, 0.0), ("minus", -gate_current, 0.0)]
    for index, out_step in enumerate(out_steps):
        prefix = "load" if index == 0 else f"load{index + 1}"
        cases += [(f"{prefix}_plus", 0.0, out_step), (f"{prefix}_minus", 0.0, -out_step)]
    for label, current, step_out in cases:
        control += [f"alter igo dc = {current:.6g}",
                    f"alter vhold_p dc = {out_level[0] + step_out / 2:.6g}",
                    f"alter vhold_n dc = {out_level[1] - step_out / 2:.6g}",
                    f"tran {step:.6g} {stop:.6g} {SETTLE:.6g} {step:.6g}",
                    "linearize",
                    "let i_p = i(vhold_p)", "let i_n = i(vhold_n)",
                    "let g_p = v(xdut.xcore.g_p)", "let g_n = v(xdut.xcore.g_n)",
                    *[f"let {name} = v({node})" for name, node in zip(names, nodes)],
                    f"wrdata switch_{label}.dat i_p i_n g_p g_n {' '.join(names)}",
                    "destroy all"]
    return mixer_deck("switching function", header, cells, above, body, control)


def frozen_sources(nodes, levels, inductive):
    """Sources holding the frozen nodes: straight for a DC sweep, through a
    1 H inductor for noise, so that each node is held at DC and free at
    the IF."""
    lines = []
    for index, (node, level) in enumerate(zip(nodes, levels)):
        if inductive:
            lines += [f"vfrz{index} frz{index} 0 dc {level:.6g}", f"lfrz{index} frz{index} {node} 1"]
        else:
            lines.append(f"vfrz{index} {node} 0 dc {level:.6g}")
    return lines


def transconductor_sweep(header, cells, above, extracted, levels, out_level, gate_level, span):
    """Deck for the pair's differential transfer with the quad frozen on."""
    body = [".param lo_vpp=0",
            *frozen_sources(frozen_nodes(extracted), levels, inductive=False),
            f"vhold_p xdut.out_p 0 dc {out_level[0]:.6g}",
            f"vhold_n xdut.out_n 0 dc {out_level[1]:.6g}",
            "vsw sw 0 dc 0",
            f"bgp xdut.xcore.g_p 0 v = {gate_level:.6g} + v(sw)/2",
            f"bgn xdut.xcore.g_n 0 v = {gate_level:.6g} - v(sw)/2"]
    control = [f"dc vsw {-span:.6g} {span:.6g} {span / 48:.6g}",
               "let i_diff = i(vhold_n) - i(vhold_p)",
               "let v_in = v(sw)",
               "wrdata gm_sweep.dat v_in i_diff"]
    return mixer_deck("transconductor sweep", header, cells, above, body, control)


def quad_sweep(header, cells, above, extracted, levels, span):
    """Deck for the quad frozen on into its loads, driven by a differential
    current at the pair's drains."""
    body = [".param lo_vpp=0",
            *frozen_sources(frozen_nodes(extracted), levels, inductive=False),
            "* v(sw) in volts stands for the differential drain current in amperes",
            "vsw sw 0 dc 0",
            "biq xdut.xcore.d_p xdut.xcore.d_n i = v(sw)/2"]
    control = [f"dc vsw {-span:.6g} {span:.6g} {span / 48:.6g}",
               "let i_in = v(sw)",
               "let v_out = v(xdut.out_p) - v(xdut.out_n)",
               "wrdata quad_sweep.dat i_in v_out"]
    return mixer_deck("quad sweep", header, cells, above, body, control)


def ifbuf_sweep(header, cells, junctions, in_level, bias_level, span):
    """Deck for the IF buffer alone, inputs swept about their rest level,
    with the bench's IF load."""
    lines = ["model: ifbuf sweep", f".include {header}", cells, junctions,
             "vdd vdd 0 {vdd}",
             f"vbn vbn 0 dc {bias_level:.6g}",
             "vsw sw 0 dc 0",
             f"bin_p in_p 0 v = {in_level:.6g} + v(sw)/2",
             f"bin_n in_n 0 v = {in_level:.6g} - v(sw)/2",
             "xbuf in_p in_n if_p if_n vbn vdd 0 ifbuf",
             "cif_p if_p 0 1p", "cif_n if_n 0 1p", "rif_p if_p 0 10k", "rif_n if_n 0 10k",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"dc vsw {-span:.6g} {span:.6g} {span / 48:.6g}",
             "let v_in = v(sw)",
             "let v_out = v(if_p) - v(if_n)",
             "wrdata ifbuf_sweep.dat v_in v_out",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def port(header, cells, above):
    """Deck for the L-section's transfer and the gates' noise at 2.44 GHz,
    LO at rest. The port is driven by Norton currents of 1 V EMF a half."""
    body = [".param lo_vpp=0",
            "iac_p 0 rf_p_r dc 0 ac 0.04",
            "iac_n 0 rf_n_r dc 0 ac 0.04 180"]
    control = [f"ac lin 1 {F_LO:.6g} {F_LO:.6g}",
               "let gate = v(xdut.xcore.g_p) - v(xdut.xcore.g_n)",
               "let gate_re = real(gate)", "let gate_im = imag(gate)",
               "print gate_re gate_im > port_ac.txt",
               "destroy all",
               f"noise v(xdut.xcore.g_p, xdut.xcore.g_n) iac_p lin 1 {F_LO:.6g} {F_LO:.6g} 1",
               "print all > port_noise.txt"]
    return mixer_deck("port transfer and gate noise", header, cells, above, body, control)


def frozen_noise(header, cells, above, extracted, phases, injections, noise=True, offsets=None):
    """Deck for .noise at the IF at each frozen phase, with the pair's gates
    shorted at the IF (their noise arrives at the RF and is taken from the
    port run), for the sign of each named transfer by .ac injection, and
    for the IF transfer of each gate offset source of a cells copy
    ({label: flat source name}). With offsets, a differential current into
    the outputs at the IF and well below it gives the IF filter's loss."""
    offsets = offsets or {}
    nodes = frozen_nodes(extracted)
    body = [".param lo_vpp=0",
            *frozen_sources(nodes, phases[0], inductive=True),
            "* the pair's gates shorted at the IF",
            "cgs_p xdut.xcore.g_p 0 1u", "cgs_n xdut.xcore.g_n 0 1u",
            "* noise input, a source that reaches nothing",
            "vnin nin 0 dc 0 ac 1", "rnin nin 0 1 noisy=0"]
    for index, (first, second) in enumerate(injections):
        body.append(f"iinj{index} {first} {second} dc 0 ac 0")
    if offsets:
        body.append("iifo xdut.out_n xdut.out_p dc 0 ac 0")
    control = []
    for phase, levels in enumerate(phases):
        control += [f"alter vfrz{index} dc = {level:.6g}" for index, level in enumerate(levels)]
        if noise:
            control += [f"noise v(if_p, if_n) vnin lin 1 {F_IF:.6g} {F_IF:.6g} 1",
                        f"print all > noise_{phase}.txt", "destroy all"]
        for index in range(len(injections)):
            control += [f"alter @iinj{index}[acmag] = 1",
                        f"ac lin 1 {F_IF:.6g} {F_IF:.6g}",
                        "let h_re = real(v(if_p) - v(if_n))",
                        f"print h_re > inject_{phase}_{index}.txt",
                        "destroy all",
                        f"alter @iinj{index}[acmag] = 0"]
        for label, source in offsets.items():
            control += [f"alter @{source}[acmag] = 1",
                        f"ac lin 1 {F_IF:.6g} {F_IF:.6g}",
                        "let h_re = real(v(if_p) - v(if_n))", "let h_im = imag(v(if_p) - v(if_n))",
                        f"print h_re h_im > offset_{phase}_{label}.txt",
                        "destroy all",
                        f"alter @{source}[acmag] = 0"]
        if offsets:
            control.append("alter @iifo[acmag] = 1")
            for label, frequency in (("if", F_IF), ("low", F_IF_LOW)):
                control += [f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                            "let h_re = real(v(if_p) - v(if_n))", "let h_im = imag(v(if_p) - v(if_n))",
                            f"print h_re h_im > filter_{phase}_{label}.txt",
                            "destroy all"]
            control.append("alter @iifo[acmag] = 0")
    return mixer_deck("frozen-phase noise", header, cells, above, body, control)


def running_schedule(labels):
    """Segments of the running-quad transient after the settling, each a
    guard period and a window of whole periods: the quad at rest, the RF
    current at each amplitude and phase, each gate offset at +step and
    -step.

    Each segment is {name, start, from, to, amplitude, phase, steps}.
    """
    cases = [("rest", 0.0, 0.0, {})]
    for amplitude in RF_AMPLITUDES:
        for index in range(RF_PHASES):
            phase = 360.0 * index / RF_PHASES
            cases.append((rf_segment(amplitude, phase), amplitude, phase, {}))
    for label in labels:
        for sign in (1, -1):
            cases.append((offset_segment(label, sign), 0.0, 0.0, {label: sign * GATE_STEP}))
    segments, time = [], SETTLE
    for name, amplitude, phase, steps in cases:
        begin = time + GUARD_PERIODS * PERIOD
        time = begin + WINDOW_PERIODS * PERIOD
        segments.append({"name": name, "start": begin - GUARD_PERIODS * PERIOD, "from": begin, "to": time,
                         "amplitude": amplitude, "phase": phase, "steps": steps})
    return segments


def rf_segment(amplitude, phase):
    return f"rf_{amplitude * 1e6:.0f}ua_{phase:.0f}"


def offset_segment(label, sign):
    return f"go_{label}_{'plus' if sign > 0 else 'minus'}"


def _steps(segments, value, rest=0.0):
    """PWL points holding each segment's value from its start, reached in
    RUN_EDGE, from rest before the first."""
    points = [(0.0, rest)]
    for segment in segments:
        points += [(segment["start"], points[-1][1]), (segment["start"] + RUN_EDGE, value(segment))]
    return "pwl(" + " ".join(f"{time:.9g} {level:.9g}" for time, level in points) + ")"


def running_quad(header, cells, above, out_level, segments, labels):
    """Deck for the running quad, LO on and outputs held, through the
    segments of running_schedule. The cells are a gate offset copy whose
    source values read {label}; each becomes its PWL here."""
    step = PERIOD / STEPS_PER_PERIOD
    stop = segments[-1]["to"]
    for label in labels:
        marker = "{" + label + "}"
        if marker not in cells:
            raise ModelError(f"the cells copy holds no gate offset {label}")
        cells = cells.replace(marker, _steps(segments, lambda segment: segment["steps"].get(label, 0.0)))
    body = [f".param lo_vpp={LO_VPP}",
            "* outputs held at rest",
            f"vhold_p xdut.out_p 0 dc {out_level[0]:.6g}",
            f"vhold_n xdut.out_n 0 dc {out_level[1]:.6g}",
            "* RF into the pair's drains, amplitude and phase as node voltages",
            f"vmq_amp mq_amp 0 {_steps(segments, lambda seg: seg['amplitude'])}",
            f"vmq_ph mq_ph 0 {_steps(segments, lambda seg: math.radians(seg['phase']))}",
            f"bmq xdut.xcore.d_n xdut.xcore.d_p i = 0.5*v(mq_amp)*sin({2 * math.pi * F_LO:.12g}*time + v(mq_ph))"]
    control = ["save i(vhold_p) i(vhold_n)",
               f"tran {step:.6g} {stop:.9g} {SETTLE:.6g} {step:.6g}",
               "linearize",
               "let i_p = i(vhold_p)", "let i_n = i(vhold_n)",
               "wrdata running.dat i_p i_n"]
    return mixer_deck("running quad", header, cells, above, body, control)


def transistor_gain(header, cells, above):
    """Deck for the transistors' zero-IF gain at 600 mVpp, bulk drive on, as
    the gain bench measures it."""
    zero_if = (ROOT / "benches" / "zero_if.sp").read_text()
    body = [".param det_a=1 det_b=1",
            ".control", "set bulk_list = ( 1 )", ".endc", zero_if]
    control = ["print gain_db_on > gain.txt"]
    return mixer_deck("transistor gain", header, cells, above, body, control)


def quad_transfer(header, cells, above, extracted, out_level, phases):
    """Deck for the quad's current transfer at each frozen phase, at the LO
    frequency and near DC: a differential current into the pair's drains,
    out of the held outputs. Gates and wells are held straight, since the
    LO and the drivers set them from low impedances at the RF."""
    nodes = frozen_nodes(extracted)
    body = [".param lo_vpp=0",
            *frozen_sources(nodes, phases[0], inductive=False),
            f"vhold_p xdut.out_p 0 dc {out_level[0]:.6g}",
            f"vhold_n xdut.out_n 0 dc {out_level[1]:.6g}",
            "iqa xdut.xcore.d_p xdut.xcore.d_n dc 0 ac 0.5"]
    control = []
    for phase, levels in enumerate(phases):
        control += [f"alter vfrz{index} dc = {level:.6g}" for index, level in enumerate(levels)]
        for label, frequency in (("rf", F_LO), ("dc", 1e6)):
            control += [f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                        "let h = i(vhold_n) - i(vhold_p)",
                        "let h_re = real(h)", "let h_im = imag(h)",
                        f"print h_re h_im > quad_{label}_{phase}.txt",
                        "destroy all"]
    return mixer_deck("quad transfer", header, cells, above, body, control)
