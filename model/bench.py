# ---------------------------------------------------------------------------
# bench.py    Model of the mixer from its block runs
# ---------------------------------------------------------------------------
"""Runs the model's block decks at the corner that signoff sets, and prints
the model's gain, its error against the transistors' gain at the same
corner, IIP3, the DSB noise figure and the flicker corner.

    python -m model.bench                         (as a signoff command bench)
    python -m model.bench --netlist N --header H --dir D
"""

import math
import sys
from pathlib import Path

import numpy

from . import equations as eq
from . import runs
from .equations import ModelError
from .netlist import ROOT, bench_arguments, is_extracted, levels_above, logical_lines, mixer_devices, subcircuits

GATE_OFFSET_CURRENT = 0.4e-6
OUTPUT_STEP = 20e-3
GM_SPAN = 0.12
QUAD_SPAN = 0.2e-3
IFBUF_SPAN = 0.2
PHASES = 32
SIGN_GROUPS = 16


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
    leaves = [name for name in names
              if not any(other != name and other.startswith(name) and other[len(name)] in "._" for other in names)]
    paths = sorted(devices, key=len, reverse=True)
    found = {}
    for name in leaves:
        body = name[len("onoise"):].lstrip("._")
        source = next((path for path in paths
                       if any(f"{path}{mark}" in body for mark in "._")), None)
        if source is None:
            source = next((element for element in top_level if body.startswith(element + "_")), None)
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
    with the running quad, and the frozen nodes' levels."""
    runs.run(folder, "switch", runs.switching(header, cells, above, extracted, out_level,
                                              GATE_OFFSET_CURRENT, OUTPUT_STEP))
    nodes = [f"f{index}" for index in range(len(runs.frozen_nodes(extracted)))]
    columns = ["i_p", "i_n", "g_p", "g_n", *nodes]
    plus, minus, load_plus, load_minus = (runs.read_table(folder / f"switch_{label}.dat", columns)
                                          for label in ("plus", "minus", "load_plus", "load_minus"))
    samples = runs.STEPS_PER_PERIOD * runs.PERIODS
    for table in (plus, minus, load_plus, load_minus):
        if len(table["time"]) < samples:
            raise ModelError(f"the switching transient gave {len(table['time'])} samples, not {samples}")
    trim = lambda table, name: numpy.asarray(table[name][:samples])
    time = trim(plus, "time")
    current = (trim(plus, "i_n") - trim(plus, "i_p")) - (trim(minus, "i_n") - trim(minus, "i_p"))
    offset = numpy.mean(trim(plus, "g_p") - trim(plus, "g_n")) - numpy.mean(trim(minus, "g_p") - trim(minus, "g_n"))
    if abs(offset) < 1e-4:
        raise ModelError(f"the gate offset is only {offset * 1e3:.3g} mV")
    levels = numpy.array([(trim(plus, name) + trim(minus, name)) / 2 for name in nodes])

    # the outputs moved apart draw the loads' current and the quad's own
    drawn = numpy.mean(trim(load_plus, "i_n") - trim(load_plus, "i_p")) - numpy.mean(
        trim(load_minus, "i_n") - trim(load_minus, "i_p"))
    if drawn <= 0:
        raise ModelError("moving the outputs apart drew no current from them")
    transimpedance = 2 * OUTPUT_STEP / drawn
    return time, current / offset, offset, transimpedance, levels


def sweep_terms(folder, name, deck, columns):
    runs.run(folder, name, deck)
    table = runs.read_table(folder / f"{name}.dat", columns)
    return eq.derivative_terms(table[columns[0]], table[columns[1]], degree=7)


def port_run(folder, header, cells, above, devices, top_level):
    runs.run(folder, "port", runs.port(header, cells, above))
    values = runs.read_values(folder / "port_ac.txt", ("gate_re", "gate_im"))
    transfer = complex(values["gate_re"], values["gate_im"]) / 2
    sources = noise_sources(runs.read_values(folder / "port_noise.txt"), devices, top_level)
    resistors = {source for source, _ in sources if source.startswith("r")
                 or devices.get(source, "").startswith("sky130_fd_pr__res")}
    others = sum(psd for (source, _), psd in sources.items()
                 if source in resistors and source not in ("rrf_p", "rrf_n"))
    poly = [psd for (source, _), psd in sources.items() if devices.get(source, "").startswith("sky130_fd_pr__res")]
    if not poly or max(poly) <= 0:
        raise ModelError("the poly resistors make no noise in .noise")
    return abs(transfer), others


def frozen_noise(folder, header, cells, above, extracted, phases, devices, terminals, top_level):
    """White and flicker output PSD at the IF from every mixer device."""
    runs.run(folder, "frozen", runs.frozen_noise(header, cells, above, extracted, phases, []))
    per_phase = [noise_sources(runs.read_values(folder / f"noise_{phase}.txt"), devices, top_level)
                 for phase in range(len(phases))]
    white, flicker = {}, {}
    for index, sources in enumerate(per_phase):
        for (source, component), psd in sources.items():
            if source not in devices:
                continue
            table = flicker if is_flicker(component) else white
            table.setdefault(source, [0.0] * len(phases))[index] += psd

    # signs of the flicker transfers, by drain-source injection, for the
    # largest groups of devices that share their two nets
    groups = {}
    for source, values in flicker.items():
        nets = terminals.get(source)
        if not nets or len(nets) < 3:
            continue
        key = tuple(sorted((nets[0], nets[2])))
        groups.setdefault(key, []).append(source)
    bound = {key: sum(numpy.mean(numpy.sqrt(flicker[source])) ** 2 for source in members)
             for key, members in groups.items()}
    ranked = sorted(bound, key=bound.get, reverse=True)[:SIGN_GROUPS]
    signs = {}
    if ranked:
        runs.run(folder, "inject", runs.frozen_noise(header, cells, above, extracted, phases, ranked, noise=False))
        for group, key in enumerate(ranked):
            row = []
            for phase in range(len(phases)):
                value = runs.read_values(folder / f"inject_{phase}_{group}.txt", ("h_re",))["h_re"]
                row.append(1.0 if value >= 0 else -1.0)
            for source in groups[key]:
                signs[source] = row
    white_psd = {source: eq.folded_white(values) for source, values in white.items()}
    flicker_psd = {source: eq.unfolded_flicker(values, signs.get(source, [1.0] * len(phases)))
                   for source, values in flicker.items()}
    unsigned = [source for source in flicker if source not in signs]
    return white_psd, flicker_psd, unsigned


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
    top_level = [line.split()[0].lower() for line in logical_lines((ROOT / "benches" / "fixture.sp").read_text())
                 if line.split()[0][0].lower() in "rlcvib"]
    header = Path(header).resolve()
    figures = {"core_extracted": 1 if extracted else 0}

    # rest levels
    runs.run(folder, "op", runs.operating_point(header, cells, above))
    rest = runs.read_values(folder / "op.txt", ("v(xdut.out_p)", "v(xdut.out_n)", "v(iref)", "v(xdut.xcore.g_p)"))
    out_level = (rest["v(xdut.out_p)"], rest["v(xdut.out_n)"])

    # switching function
    time, transadmittance, offset, transimpedance, levels = switching_function(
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

    # port and intercept
    port_gain, gate_other = port_run(folder, header, cells, above, devices, top_level)
    figures["port_to_gate_db"] = 20 * math.log10(port_gain)
    # the running quad's transimpedance with the on state's third-order term
    stage2 = math.copysign(transimpedance, quad1)
    stages = [(gm1, gm3), (c1, 0.0), (stage2, quad3), (buf1, buf3)]
    total1, total3 = eq.cascade(stages)
    intercept = lambda k1, k3, before: eq.available_dbm(
        eq.intercept_amplitude(k1, k3) / before / port_gain, runs.SOURCE_OHM)
    figures["iip3_dbm"] = intercept(total1, total3, 1.0)
    figures["iip3_gm_dbm"] = intercept(gm1, gm3, 1.0)
    figures["iip3_quad_dbm"] = intercept(stage2, quad3, abs(gm1 * c1))
    figures["iip3_ifbuf_dbm"] = intercept(buf1, buf3, abs(gm1 * c1 * stage2))

    # noise, DSB, at the IF
    phase_levels = [list(levels[:, index]) for index in range(0, runs.STEPS_PER_PERIOD, runs.STEPS_PER_PERIOD // PHASES)]
    white, flicker, unsigned = frozen_noise(folder, header, cells, above, extracted,
                                            phase_levels, devices, terminals, top_level)
    source = 2 * gain ** 2 * eq.source_psd(runs.SOURCE_OHM) * port_gain ** 2
    gate_noise = 2 * gain ** 2 * gate_other
    white_total = sum(white.values())
    flicker_total = sum(flicker.values())
    total = source + gate_noise + white_total + flicker_total
    figures["nf_dsb_db"] = eq.noise_figure_db(total, source)
    figures["flicker_corner_khz"] = eq.flicker_corner(runs.F_IF, flicker_total, gate_noise + white_total) / 1e3
    figures["noise_source_share"] = source / total
    figures["noise_gate_share"] = gate_noise / total
    figures["noise_white_share"] = white_total / total
    figures["noise_flicker_share"] = flicker_total / total
    figures["flicker_unsigned"] = len(unsigned)
    ranked = sorted(((white.get(path, 0) + flicker.get(path, 0), path) for path in set(white) | set(flicker)),
                    reverse=True)[:8]

    # transistors at the same corner
    runs.run(folder, "gain", runs.transistor_gain(header, cells, above))
    transistor = runs.read_values(folder / "gain.txt", ("gain_db_on",))["gain_db_on"]
    figures["gain_transistor_db"] = transistor
    figures["gain_error_db"] = figures["gain_model_db"] - transistor
    return figures, ranked, total


def main(argv=None):
    try:
        args = bench_arguments("the mixer's model from block runs", argv)
        figures, ranked, total = model(args.netlist, args.header, args.dir)
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("# largest IF noise sources, share of the output noise")
    for psd, path in ranked:
        print(f"#   {path:36s} {psd / total:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
