# ---------------------------------------------------------------------------
# bench.py    Model of the mixer from its block runs
# ---------------------------------------------------------------------------
"""Runs the model's block decks at the corner that signoff sets, and prints
the model's gain, its error against the transistors' gain at the same
corner, IIP3 with its terms, the DSB noise figure with its budget by
source class, and the flicker corner.

    python -m model.bench                         (as a signoff command bench)
    python -m model.bench --netlist N --header H --dir D
"""

import math
import os
import sys
from pathlib import Path

# one thread, as every job on the shared machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy  # noqa: E402

from . import equations as eq  # noqa: E402
from . import runs  # noqa: E402
from .equations import ModelError  # noqa: E402
from .netlist import (ROOT, bench_arguments, gate_offset_copy, is_extracted, levels_above,  # noqa: E402
                      logical_lines, mixer_devices, subcircuits)
from .sources import CLASSES, NAMES, Classifier  # noqa: E402

GATE_OFFSET_CURRENT = 0.4e-6
# output steps of the IF transimpedance: the first gives it, both its
# third-order term (the fitted term moves 2.5 % against three steps)
OUTPUT_STEPS = (20e-3, 60e-3)
GM_SPAN = 0.12
QUAD_SPAN = 0.2e-3
IFBUF_SPAN = 0.2
PHASES = 32
SIGN_GROUPS = 16
# classes that the port run counts at the RF; the frozen runs count the rest
PORT_CLASSES = ("source", "lsection", "gatebias")


# ---------------------------------------------------------------------------
# Noise prints
# ---------------------------------------------------------------------------

def noise_sources(values, devices, top_level):
    """{(source, component): PSD} of the leaf entries of a noise print.

    A source is a mixer device's instance path, or a fixture element's name.
    Entries that are the sum of others (a device's total) are dropped.
    """
    names = [name for name in values if name.startswith("onoise") and name != "onoise_spectrum"]
    if not names:
        raise ModelError("the noise print holds no output noise")
    present = set(names)
    parents = set()
    for name in names:
        for index, mark in enumerate(name):
            if mark in "._" and name[:index] in present:
                parents.add(name[:index])
    devices = set(devices)
    elements = sorted(top_level, key=len, reverse=True)
    found = {}
    for name in names:
        if name in parents:
            continue
        body = name[len("onoise"):].lstrip("._")
        # the device path follows the device's type letter
        tail = body.split(".", 1)[1] if "." in body else ""
        source = None
        for index in range(len(tail), 0, -1):
            if (index == len(tail) or tail[index] in "._") and tail[:index] in devices:
                source = tail[:index]
                break
        if source is None:
            source = next((element for element in elements if body.startswith(element + "_")), None)
        if source is None:
            raise ModelError(f"noise entry {name} names no known device")
        component = body.split(source, 1)[1].lstrip("._")
        found[(source, component)] = values[name] ** 2
    return found


def is_flicker(component):
    return component.endswith("1overf")


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

def switching_function(folder, out_level, header, cells, above, extracted):
    """Differential transadmittance seen at the quad's outputs over whole LO
    periods, the gate offset behind it, the IF transimpedance of the loads
    with the running quad and its third-order term, and the frozen nodes'
    levels."""
    runs.run(folder, "switch", runs.switching(header, cells, above, extracted, out_level,
                                              GATE_OFFSET_CURRENT, OUTPUT_STEPS))
    nodes = [f"f{index}" for index in range(len(runs.frozen_nodes(extracted)))]
    columns = ["i_p", "i_n", "g_p", "g_n", *nodes]
    labels = ["plus", "minus"] + [f"{'load' if index == 0 else f'load{index + 1}'}_{sign}"
                                  for index in range(len(OUTPUT_STEPS)) for sign in ("plus", "minus")]
    tables = {label: runs.read_table(folder / f"switch_{label}.dat", columns) for label in labels}
    samples = runs.STEPS_PER_PERIOD * runs.PERIODS
    for table in tables.values():
        if len(table["time"]) < samples:
            raise ModelError(f"the switching transient gave {len(table['time'])} samples, not {samples}")
    trim = lambda table, name: numpy.asarray(table[name][:samples])
    plus, minus = tables["plus"], tables["minus"]
    time = trim(plus, "time")
    current = (trim(plus, "i_n") - trim(plus, "i_p")) - (trim(minus, "i_n") - trim(minus, "i_p"))
    offset = numpy.mean(trim(plus, "g_p") - trim(plus, "g_n")) - numpy.mean(trim(minus, "g_p") - trim(minus, "g_n"))
    if abs(offset) < 1e-4:
        raise ModelError(f"the gate offset is only {offset * 1e3:.3g} mV")
    levels = numpy.array([(trim(plus, name) + trim(minus, name)) / 2 for name in nodes])

    # the outputs moved apart draw the loads' current and the quad's own
    drawn = []
    for index in range(len(OUTPUT_STEPS)):
        prefix = "load" if index == 0 else f"load{index + 1}"
        high, low = tables[f"{prefix}_plus"], tables[f"{prefix}_minus"]
        drawn.append((numpy.mean(trim(high, "i_n") - trim(high, "i_p"))
                      - numpy.mean(trim(low, "i_n") - trim(low, "i_p"))) / 2)
    if min(drawn) <= 0:
        raise ModelError("moving the outputs apart drew no current from them")
    transimpedance = OUTPUT_STEPS[0] / drawn[0]
    g1, g3 = eq.odd_terms(OUTPUT_STEPS, drawn)
    load1, load3 = eq.inverse_terms(g1, g3)
    return time, current / offset, offset, transimpedance, load3 / load1, levels


def sweep_terms(folder, name, deck, columns):
    runs.run(folder, name, deck)
    table = runs.read_table(folder / f"{name}.dat", columns)
    return eq.derivative_terms(table[columns[0]], table[columns[1]], degree=7)


def port_run(folder, header, cells, above, devices, top_level, classify):
    """The port's voltage gain to the gates, and the gates' RF noise PSD of
    each class that the port run counts."""
    runs.run(folder, "port", runs.port(header, cells, above))
    values = runs.read_values(folder / "port_ac.txt", ("gate_re", "gate_im"))
    transfer = complex(values["gate_re"], values["gate_im"]) / 2
    sources = noise_sources(runs.read_values(folder / "port_noise.txt"), devices, top_level)
    poly = [psd for (source, _), psd in sources.items() if devices.get(source, "").startswith("sky130_fd_pr__res")]
    if not poly or max(poly) <= 0:
        raise ModelError("the poly resistors make no noise in .noise")
    parts = {name: 0.0 for name in PORT_CLASSES}
    for (source, component), psd in sources.items():
        found = classify.source_class(source, component)
        if found in parts:
            parts[found] += psd
    return abs(transfer), parts


def switch_groups(devices, classify):
    """{label: [fingers]} of the four switches, each the fingers that share
    one LO gate, one pair drain and one output; labelled by gate and drain
    (lgp_dp is the switch of lg_p from d_p)."""
    groups = {}
    for path, (model, nets) in devices.items():
        if model.startswith("sky130_fd_pr__") and "fet" in model and classify.device_class(path) == "switch":
            gate = next(name for block, name in classify.places(nets[1]))
            drain = next(name for net in (nets[0], nets[2]) for block, name in classify.places(net)
                         if (block, name) in (("", "d_p"), ("", "d_n")))
            label = f"{gate.replace('_', '')}_{drain.replace('_', '')}"
            groups.setdefault(label, []).append(path)
    if len(groups) != 4:
        raise ModelError(f"found {len(groups)} switches ({', '.join(sorted(groups)) or 'none'}), not four")
    return dict(sorted(groups.items()))


def running_quad(folder, header, cells, above, out_level, groups):
    """The running quad's conversion terms (k1, k3) of an RF current at the
    pair's drains, and each switch's gate offset transfer to the held
    outputs' differential current (amperes per volt)."""
    labels = list(groups)
    copy, _ = gate_offset_copy(cells, above, groups, {label: "{" + label + "}" for label in labels})
    segments = runs.running_schedule(labels)
    runs.run(folder, "running", runs.running_quad(header, copy, above, out_level, segments, labels))
    return running_terms(folder / "running.dat", segments, labels)


def running_terms(path, segments, labels):
    """(k1, k3, {label: gate offset transfer}) from the running-quad table."""
    table = runs.read_table(path, ["i_p", "i_n"])
    time = numpy.asarray(table["time"])
    current = numpy.asarray(table["i_n"]) - numpy.asarray(table["i_p"])
    step = runs.PERIOD / runs.STEPS_PER_PERIOD
    means = {segment["name"]: eq.window_mean(time, current, segment["from"], segment["to"], step)
             for segment in segments}
    phases = [360.0 * index / runs.RF_PHASES for index in range(runs.RF_PHASES)]
    coefficients = [eq.phase_coefficient(phases, [means[runs.rf_segment(amplitude, phase)] for phase in phases])
                    for amplitude in runs.RF_AMPLITUDES]
    k1, k3 = eq.conversion_terms(runs.RF_AMPLITUDES, coefficients)
    transfers = {label: eq.offset_transfer(means[runs.offset_segment(label, 1)],
                                           means[runs.offset_segment(label, -1)], runs.GATE_STEP)
                 for label in labels}
    return k1, k3, transfers


def frozen_noise(folder, header, cells, above, extracted, phases, devices, terminals, top_level, groups):
    """White and flicker output PSD at the IF from every noise source, and
    each switch's frozen-phase gate offset transfer to the IF (volts per
    volt, the mean over the phases)."""
    labels = list(groups)
    copy, offsets = gate_offset_copy(cells, above, groups, {label: "dc 0 ac 0" for label in labels})
    runs.run(folder, "frozen", runs.frozen_noise(header, copy, above, extracted, phases, [], offsets=offsets))
    per_phase = [noise_sources(runs.read_values(folder / f"noise_{phase}.txt"), devices, top_level)
                 for phase in range(len(phases))]
    frozen_transfer = {}
    for label in labels:
        values = [runs.read_values(folder / f"offset_{phase}_{label}.txt", ("h_re", "h_im"))
                  for phase in range(len(phases))]
        frozen_transfer[label] = complex(numpy.mean([complex(value["h_re"], value["h_im"]) for value in values]))
    filters = {}
    for label in ("if", "low"):
        values = [runs.read_values(folder / f"filter_{phase}_{label}.txt", ("h_re", "h_im"))
                  for phase in range(len(phases))]
        filters[label] = complex(numpy.mean([complex(value["h_re"], value["h_im"]) for value in values]))
    if filters["low"] == 0:
        raise ModelError("the outputs show no impedance below the IF")
    if_filter = filters["if"] / filters["low"]
    white, flicker = {}, {}
    for index, sources in enumerate(per_phase):
        for (source, component), psd in sources.items():
            table = flicker if is_flicker(component) else white
            table.setdefault(source, [0.0] * len(phases))[index] += psd

    # signs of the flicker transfers, by drain-source injection, for the
    # largest groups of devices that share their two nets
    groups_by_nets = {}
    for source, values in flicker.items():
        nets = terminals.get(source)
        if not nets or len(nets) < 3:
            continue
        key = tuple(sorted((nets[0], nets[2])))
        groups_by_nets.setdefault(key, []).append(source)
    bound = {key: sum(numpy.mean(numpy.sqrt(flicker[source])) ** 2 for source in members)
             for key, members in groups_by_nets.items()}
    ranked = sorted(bound, key=bound.get, reverse=True)[:SIGN_GROUPS]
    signs = {}
    if ranked:
        runs.run(folder, "inject", runs.frozen_noise(header, cells, above, extracted, phases, ranked, noise=False))
        for group, key in enumerate(ranked):
            row = []
            for phase in range(len(phases)):
                value = runs.read_values(folder / f"inject_{phase}_{group}.txt", ("h_re",))["h_re"]
                row.append(1.0 if value >= 0 else -1.0)
            for source in groups_by_nets[key]:
                signs[source] = row
    white_psd = {source: eq.folded_white(values) for source, values in white.items()}
    flicker_psd = {source: eq.unfolded_flicker(values, signs.get(source, [1.0] * len(phases)))
                   for source, values in flicker.items()}
    unsigned = [source for source in flicker if source not in signs and source in devices]
    return white_psd, flicker_psd, unsigned, frozen_transfer, if_filter


def source_groups(white, flicker, classify):
    """[(PSD, description, count)] of the frozen runs' sources, largest
    first, with the fingers that share their model and nets together."""
    def shown(net):
        block, name = sorted(classify.places(net), key=str)[0]
        return name if block in ("", "mixer", "bench", None) else f"{block}.{name}"

    found = {}
    for path in set(white) | set(flicker):
        if path in classify.devices:
            model, nets = classify.devices[path]
            # a finger may come with drain and source swapped
            ends = sorted((shown(nets[0]), shown(nets[2]))) if "fet" in model and len(nets) > 2 else None
            terms = [ends[0], shown(nets[1]), ends[1]] if ends else [shown(net) for net in nets[:2]]
            key = f"{model.replace('sky130_fd_pr__', '')} " + " ".join(terms)
        else:
            key = path
        psd, count = found.get(key, (0.0, 0))
        found[key] = (psd + white.get(path, 0.0) + flicker.get(path, 0.0), count + 1)
    return sorted(((psd, key, count) for key, (psd, count) in found.items()), reverse=True)


def rescale_switch_flicker(flicker, groups, frozen, running, to_if):
    """The flicker PSDs with each switch finger's taken through its
    switch's running gate offset transfer (amperes per volt, times to_if
    for IF volts) in place of its frozen-phase one (IF volts per volt);
    the signed ratio of the two for each switch (a negative one would mean
    that the runs disagree in sign); the switches' flicker after over
    before."""
    finger = {path: label for label, paths in groups.items() for path in paths}
    before = sum(psd for source, psd in flicker.items() if source in finger)
    if before <= 0:
        raise ModelError("the switches show no flicker in the frozen phases")
    missing = [label for label in groups if label not in frozen or label not in running]
    if missing:
        raise ModelError(f"no gate offset transfer of {', '.join(missing)}")
    scaled = {source: (eq.scaled_flicker(psd, frozen[finger[source]], running[finger[source]] * to_if)
                       if source in finger else psd) for source, psd in flicker.items()}
    ratios = {label: (running[label] * to_if / frozen[label]).real for label in groups}
    after = sum(psd for source, psd in scaled.items() if source in finger)
    return scaled, ratios, after / before


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def model(netlist, header, folder):
    folder = Path(folder)
    cells = Path(netlist).read_text()
    extracted = is_extracted(cells)
    defined = set(subcircuits(logical_lines(cells)))
    above = levels_above(ROOT / "ip" / "mixer.sp", defined)
    junctions = levels_above(ROOT / "ip" / "models" / "junctions.spice", defined)
    found = mixer_devices(cells, above)
    devices = {path: model_name for path, model_name, _ in found}
    terminals = {path: nets for path, _, nets in found}
    classify = Classifier({path: (model_name, nets) for path, model_name, nets in found}, above)
    top_level = [line.split()[0].lower() for line in logical_lines((ROOT / "benches" / "fixture.sp").read_text())
                 if line.split()[0][0].lower() in "rlcvib"]
    header = Path(header).resolve()
    groups = switch_groups(classify.devices, classify)
    figures = {"core_extracted": 1 if extracted else 0}

    # rest levels
    runs.run(folder, "op", runs.operating_point(header, cells, above))
    rest = runs.read_values(folder / "op.txt", ("v(xdut.out_p)", "v(xdut.out_n)", "v(iref)", "v(xdut.xcore.g_p)"))
    out_level = (rest["v(xdut.out_p)"], rest["v(xdut.out_n)"])

    # switching function
    time, transadmittance, offset, transimpedance, load_ratio, levels = switching_function(
        folder, out_level, header, cells, above, extracted)
    lo_split = levels[0] - levels[1]
    on_phase = int(numpy.argmax(lo_split))
    on_levels = levels[:, on_phase]

    # derivative terms of each stage, the quad frozen on
    gm1, _, gm3 = sweep_terms(folder, "gm_sweep", runs.transconductor_sweep(
        header, cells, above, extracted, on_levels, out_level, rest["v(xdut.xcore.g_p)"], GM_SPAN),
        ["v_in", "i_diff"])
    quad1, _, quad3 = sweep_terms(folder, "quad_sweep", runs.quad_sweep(
        header, cells, above, extracted, on_levels, QUAD_SPAN), ["i_in", "v_out"])
    buf1, _, buf3 = sweep_terms(folder, "ifbuf_sweep", runs.ifbuf_sweep(
        header, cells, junctions, sum(out_level) / 2, rest["v(iref)"], IFBUF_SPAN), ["v_in", "v_out"])

    # the share of the pair's RF current that reaches the outputs, against
    # the share of a slow current, over one period of frozen phases
    runs.run(folder, "quad", runs.quad_transfer(header, cells, above, extracted, out_level,
                                                [list(levels[:, index]) for index in range(runs.STEPS_PER_PERIOD)]))
    period_time = time[:runs.STEPS_PER_PERIOD]
    transfer = {}
    for label in ("rf", "dc"):
        values = [runs.read_values(folder / f"quad_{label}_{phase}.txt", ("h_re", "h_im"))
                  for phase in range(runs.STEPS_PER_PERIOD)]
        transfer[label] = numpy.array([complex(value["h_re"], value["h_im"]) for value in values])
    division = (abs(eq.fourier_coefficient(period_time, transfer["rf"], runs.PERIOD))
                / abs(eq.fourier_coefficient(period_time, transfer["dc"], runs.PERIOD)))

    switching = transadmittance / gm1
    c1 = eq.conversion_coefficient(time, switching, runs.PERIOD) * division
    overlap = eq.overlap_time(time, switching, runs.PERIOD)
    gain = abs(gm1 * c1 * transimpedance * buf1)
    figures.update(c1=c1, rf_division=division, overlap_ps=overlap * 1e12, gm1_ms=gm1 * 1e3,
                   switching_mean_square=eq.mean_square(time, switching, runs.PERIOD),
                   load_ohm=transimpedance, load_on_ohm=abs(quad1), ifbuf_gain=buf1, gate_offset_mv=offset * 1e3,
                   gain_model_db=20 * math.log10(gain))

    # the running quad: its conversion's third-order term, the switches'
    # gate offset transfers
    k1_running, k3_running, offset_running = running_quad(folder, header, cells, above, out_level, groups)
    quad_k1, quad_k3 = eq.relative_stage(k1_running, k3_running)
    figures["c1_running"] = quad_k1
    figures["quad_k3_phase_deg"] = math.degrees(math.atan2(quad_k3.imag, quad_k3.real))

    # port and intercept
    port_gain, gate_parts = port_run(folder, header, cells, above, devices, top_level, classify)
    figures["port_to_gate_db"] = 20 * math.log10(port_gain)
    # the running quad's conversion at the model's c1, with its own ratio of
    # third-order to linear term; the IF side, the outputs' own term
    stages = [(gm1, gm3), (c1, c1 * quad_k3 / quad_k1), (transimpedance, transimpedance * load_ratio),
              (buf1, buf3)]
    total1, total3 = eq.cascade(stages)
    intercept = lambda k1, k3, before: eq.available_dbm(
        eq.intercept_amplitude(k1, k3) / before / port_gain, runs.SOURCE_OHM)
    figures["iip3_dbm"] = intercept(total1, total3, 1.0)
    figures["iip3_gm_dbm"] = intercept(gm1, gm3, 1.0)
    figures["iip3_quad_dbm"] = intercept(c1, c1 * quad_k3 / quad_k1, abs(gm1))
    figures["iip3_load_dbm"] = intercept(transimpedance, transimpedance * load_ratio, abs(gm1 * c1))
    figures["iip3_ifbuf_dbm"] = intercept(buf1, buf3, abs(gm1 * c1 * transimpedance))
    # the frozen-on quad into its loads, the former quad term, for the record
    figures["iip3_quad_frozen_dbm"] = intercept(math.copysign(transimpedance, quad1), quad3, abs(gm1 * c1))

    # noise, DSB, at the IF
    phase_levels = [list(levels[:, index]) for index in range(0, runs.STEPS_PER_PERIOD, runs.STEPS_PER_PERIOD // PHASES)]
    white, flicker, unsigned, offset_frozen, if_filter = frozen_noise(folder, header, cells, above, extracted, phase_levels,
                                                           devices, terminals, top_level, groups)

    # The gain and the running transfers are taken at zero IF, the frozen
    # runs at the IF through the IF filter; its loss there is applied to the
    # former, so that every source meets the output through the same filter.
    filter_loss = abs(if_filter)
    figures["if_filter_db"] = 20 * math.log10(filter_loss)

    # the switches' flicker rescaled to the running quad's gate offset
    # transfer, the outputs' short-circuit current turned into IF volts
    to_if = -transimpedance * buf1 * if_filter
    flicker, ratios, scale = rescale_switch_flicker(flicker, groups, offset_frozen, offset_running, to_if)
    for label in groups:
        figures[f"offset_{label}_ms"] = offset_running[label] * 1e3
        figures[f"offset_{label}_ratio"] = ratios[label]
    figures["switch_flicker_scale"] = scale

    converted = 2 * (gain * filter_loss) ** 2
    source = converted * eq.source_psd(runs.SOURCE_OHM) * port_gain ** 2
    parts = {name: 0.0 for name in NAMES}
    parts["source"] += source
    for name, psd in gate_parts.items():
        if name != "source":
            parts[name] += converted * psd
    members = {}
    for table, kind in ((white, "white"), (flicker, "flicker")):
        for path, psd in table.items():
            found_class = classify.source_class(path, "1overf" if kind == "flicker" else "")
            parts[found_class] += psd
            members.setdefault(found_class, {}).setdefault(path, 0.0)
            members[found_class][path] += psd
    gate_noise = sum(converted * psd for name, psd in gate_parts.items() if name != "source")
    white_total = sum(white.values())
    flicker_total = sum(flicker.values())
    total = sum(parts.values())
    share = eq.shares(parts, total)
    figures["nf_dsb_db"] = eq.noise_figure_db(total, source)
    figures["flicker_corner_khz"] = eq.flicker_corner(runs.F_IF, flicker_total, gate_noise + white_total) / 1e3
    figures["noise_gate_share"] = gate_noise / total
    figures["noise_white_share"] = white_total / total
    figures["noise_flicker_share"] = flicker_total / total
    for name in NAMES:
        figures[f"noise_{name}_share"] = share[name]
    figures["flicker_unsigned"] = len(unsigned)
    budget = [(name, about, share[name], parts[name] / source) for name, about in CLASSES]
    others = sorted(((psd, path) for path, psd in members.get("other", {}).items()), reverse=True)[:6]
    ranked = source_groups(white, flicker, classify)[:8]

    # transistors at the same corner
    runs.run(folder, "gain", runs.transistor_gain(header, cells, above))
    transistor = runs.read_values(folder / "gain.txt", ("gain_db_on",))["gain_db_on"]
    figures["gain_transistor_db"] = transistor
    figures["gain_error_db"] = figures["gain_model_db"] - transistor
    return figures, {"ranked": ranked, "budget": budget, "others": others, "groups": groups,
                     "total": total}


def main(argv=None):
    try:
        args = bench_arguments("the mixer's model from block runs", argv)
        figures, notes = model(args.netlist, args.header, args.dir)
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    total = notes["total"]
    print("# noise budget: share of the output noise, and of the noise factor")
    for name, about, share, factor in notes["budget"]:
        print(f"#   {name:15s} {share:7.4f} {factor:9.4f}   {about}")
    print("# largest sources in other, share of the output noise")
    for psd, path in notes["others"]:
        print(f"#   {path:36s} {psd / total:.2e}")
    print("# largest IF noise sources, fingers on the same nets together, share of the output noise")
    for psd, name, count in notes["ranked"]:
        print(f"#   {name:52s} x{count:<3d} {psd / total:.3f}")
    print("# switches, fingers: " + ", ".join(f"{label} {len(paths)}" for label, paths in notes["groups"].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
