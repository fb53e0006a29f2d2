"""Input-referred noise of the read, estimated from .noise in both clock phases."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import frozen  # noqa: E402
from holvex import design, ngspice, noise  # noqa: E402

FIXTURE = "frontend"
PIXELS = {"133ff": design.CPIX_ZERO, "167ff": frozen.CPIX, "200ff": design.CPIX_FULL}
NODES = {"a": "pix", "b": "xfe.sumb"}
C2_PLATES = {"a": "xfe.c2a", "b": "xfe.c2b"}
REFRESH_PLATE = ("frontend", "xota.rb")  # CMFB refresh capacitors' common plate
INT1_CAPACITORS = (("xint1.rsa", "xint1.lsa"), ("xint1.rsa", "xint1.lda"))  # sampling and DAC, one side
SAMPLED = {"b": ("xint1.lsb", "xint1.rsb"), "a": ("xint1.lsa", "xint1.rsa")}  # fep reaches lsb, fen lsa
INT1_PLATES = {"b": ("xint1.rsb", "xint1.lsb"), "a": ("xint1.rsa", "xint1.lsa")}  # right plate, its Cs plate
MIM = "sky130_fd_pr__cap_mim_m3_1"
DELAY = frozen.PERIOD / 2  # from the p1 stored sample to the p2 output sample
WORKERS = 2

# Integrator 1 leaves reset halfway through the p2 two cycles before the
# frozen one, so it integrates in both p1 that follow and its OTA works at
# the level of a read.
RELEASE = frozen.TSTART + (frozen.CYCLES - 2.25) * frozen.PERIOD

# The 1 GH holds shunt the floating summing nodes below a few hertz, so the
# sweep starts well above that resonance.
SWEEP = "dec 20 100 1e11"
TOP_DECADE_LIMIT = 0.01  # largest share of a run's variance in its last decade

# Generators are grouped by where they sit. In the front end's runs
# integrator 1's devices are left out of the total, because its kT/C term
# counts its switches and its own p1 run counts its OTA. In the flat
# extraction the front-end OTA's devices are known by their nets inside it.
GROUPS = (("xfe.xota.", "fe_ota"), ("xfe.", "fe_switches"), ("xbias.", "bias"),
          ("xclock.", "clock"), ("xint1.xota.", "int1_ota"), ("xint1.", "int1_load"))
UNCOUNTED = ("int1_load",)


# CAPACITANCE ON THE SUMMING NODES

def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-z]*", text)
    if not match:
        raise SystemExit(f"fe_noise: cannot read the value {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale.get(match.group(2), 1)


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def node_contents(elements, node):
    """Capacitors, gates and junctions on a net, each with the net across it.

    Gates and junctions are counted to ground: their far side moves only in
    common mode, which the differential read rejects.
    """
    parts = []
    for element in elements:
        if node not in element.nodes:
            continue
        kind = element.name.rsplit(".", 1)[-1][0]
        values = parameters(element.words)
        if element.model == MIM:
            far = element.nodes[1] if element.nodes[0] == node else element.nodes[0]
            size = (float(values["w"]), float(values["l"]))
            count = int(float(values.get("m", 1)))  # the kit's model ignores mf
            parts.append(("mim", size, count, far))
        elif kind == "c" and element.model is None:
            far = element.nodes[1] if element.nodes[0] == node else element.nodes[0]
            value = spice_number(element.words[3]) * float(values.get("m", 1))
            parts.append(("fixed", value, 1, far))
        elif element.model and element.model.startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")):
            device = f"@m.{element.name}.m{element.model}"
            drain, gate, source = element.nodes[:3]
            if gate == node:
                parts.append(("gate", f"{device}[cgg]", 1, "0"))
            if drain == node:
                parts.append(("junction", f"{device}[capbd]", 1, "0"))
            if source == node:
                parts.append(("junction", f"{device}[capbs]", 1, "0"))
    return parts


def measure_body(sizes, devices):
    lines = ["* MIM UNITS AT THIS CORNER"]
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vmim{index} mim{index} 0 dc 0 ac 1")
        lines.append(f"xmim{index} mim{index} 0 {MIM} W={width} L={length} MF=1 m=1")
    analyses = []
    for index, device in enumerate(devices):
        analyses.append(f"let device{index} = {device}")
        analyses.append(f'echo "device{index} = $&device{index}"')
    analyses.append("ac lin 1 1e6 1e6")
    for index in range(len(sizes)):
        analyses.append(f"let mim{index} = abs(i(vmim{index}))/(2*pi*1e6)")
        analyses.append(f'echo "mim{index} = $&mim{index}"')
    return "\n".join(lines), "\n".join(analyses)


def noise_body(output, extra=""):
    elements = f"* NOISE INPUT, UNUSED\nvnoisein nin 0 dc 0 ac 1\ncnoisein nin 0 1f\n{extra}"
    analyses = f"noise {output} vnoisein {SWEEP} 1\nsetplot noise1\nwrite noise.raw"
    return elements, analyses


def stored_source(charges, c2):
    """B source for the p1 sample of the charge that each floating summing node keeps.

    When s1 opens, node X keeps Q = sum of C (v(X) - v(far)) over every
    capacitance on it. In p2 its C2 returns that charge to the output, which
    moves by -Q/C2 (side A drives fen, side B fep), so the stored sample is
    seen on v(fep, fen) as Q_b/C2_b - Q_a/C2_a.
    """
    terms = []
    for side, sign in (("b", "+"), ("a", "-")):
        total = sum(charges[side].values())
        parts = [f"{total:.6g}*v({NODES[side]})"]
        parts += [f"{value:.6g}*v({far})" for far, value in sorted(charges[side].items()) if far != "0"]
        terms.append(f"{sign}({' - '.join(parts)})/{c2[side]:.6g}")
    return f"bstored stored 0 v = {' '.join(terms)}\n"


def sampled_source():
    """B source for what integrator 1 keeps of v(fep, fen): the voltage across its sampling capacitors.

    Its sampling switches band-limit the output, so noise that reaches the
    front-end output far above their corner is not sampled.
    """
    (bottom_b, top_b), (bottom_a, top_a) = SAMPLED["b"], SAMPLED["a"]
    return f"bsampled sampled 0 v = v({bottom_b}) - v({top_b}) - v({bottom_a}) + v({top_a})\n"


def int1_stored_source(charges, sampling):
    """B source for the charge that integrator 1's right plates take away when p1 ends.

    In p1 the right plates sit on the OTA's summing nodes, so the charge that
    each keeps, Q = sum of C (v(right) - v(far)), carries the summing node's
    noise into the next integration. Over Cs it is an input voltage.
    """
    terms = []
    for side, sign in (("a", "+"), ("b", "-")):
        right = INT1_PLATES[side][0]
        total = sum(charges[side].values())
        parts = [f"{total:.6g}*v({right})"]
        parts += [f"{value:.6g}*v({far})" for far, value in sorted(charges[side].items()) if far != "0"]
        terms.append(f"{sign}({' - '.join(parts)})/{sampling[side]:.6g}")
    return f"bint1stored int1stored 0 v = {' '.join(terms)}\n"


def ota_devices(elements):
    """Front-end devices with a terminal inside the OTA, however the netlist is flattened."""
    inside = ("xfe.xota.", "xfe.xota_")
    return {element.name for element in elements
            if element.name.startswith("xfe.") and any(node.startswith(inside) for node in element.nodes)}


def group_of(generator, ota):
    path = generator.split(".", 1)[-1]
    if any(path.startswith(name + ".") for name in ota):
        return "fe_ota"
    for prefix, group in GROUPS:
        if path.startswith(prefix):
            return group
    return "bench"


def top_decade_share(freq, variance_density):
    top = freq >= freq[-1] / 10
    total = np.trapezoid(variance_density, freq)
    return float(np.trapezoid(variance_density[top], freq[top]) / total) if total > 0 else 0.0


def frozen_states(run_dir, env, parents):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {label: pool.submit(frozen.transient_states, run_dir / label / "state", env, FIXTURE, parents,
                                      pixel, RELEASE) for label, pixel in PIXELS.items()}
        return {label: future.result() for label, future in futures.items()}


def capacitances(run_dir, env, parents, label, state):
    """What sits on the summing nodes and on integrator 1's right plates, measured in the p1 state."""
    pixel = PIXELS[label]
    probe, _ = frozen.small_signal_deck(env, FIXTURE, "p1", parents, state, "", "", "netlist walk", pixel)
    elements = frozen.flat_elements(env, parents, probe)
    contents = {side: node_contents(elements, node) for side, node in NODES.items()}
    refresh_parts = node_contents(elements, frozen.inner_net(env, parents, *REFRESH_PLATE))
    int1_contents = {side: node_contents(elements, right) for side, (right, _) in INT1_PLATES.items()}
    int1_parts = [[part for part in node_contents(elements, top) if part[0] == "mim" and part[3] == bottom]
                  for top, bottom in INT1_CAPACITORS]
    every = [*contents.values(), *int1_contents.values(), refresh_parts, *int1_parts]
    sizes = sorted({part[1] for parts in every for part in parts if part[0] == "mim"})
    devices = sorted({part[1] for parts in [*contents.values(), *int1_contents.values()]
                      for part in parts if part[0] in ("gate", "junction")})

    body, analyses = measure_body(sizes, devices)
    deck, holds = frozen.small_signal_deck(env, FIXTURE, "p1", parents, state, body, analyses,
                                           "front-end capacitances in p1", pixel)
    folder = run_dir / label / "capacitance"
    log, _ = frozen.run_frozen(folder, "capacitance", deck, holds)
    figures = ngspice.read_figures(log)

    def figure(name):
        if name not in figures:
            raise SystemExit(f"fe_noise: the capacitance run printed no {name}, see {folder}")
        return figures[name]

    mim = {size: figure(f"mim{index}") for index, size in enumerate(sizes)}
    device = {name: figure(f"device{index}") for index, name in enumerate(devices)}

    def value(part):
        kind, key, count, _ = part
        if kind == "mim":
            return count * mim[key]
        if kind == "fixed":
            return key
        return abs(device[key]) if kind == "junction" else device[key]

    def charges_of(parts):
        charges = {}
        for part in parts:
            charges[part[3]] = charges.get(part[3], 0.0) + value(part)
        return charges

    charges = {side: charges_of(parts) for side, parts in contents.items()}
    subtotals = {(side, kind): sum(value(part) for part in parts if part[0] == kind)
                 for side, parts in contents.items() for kind in ("mim", "gate", "junction", "fixed")}
    int1_charges = {side: charges_of(parts) for side, parts in int1_contents.items()}
    int1_sampling = {side: int1_charges[side].get(INT1_PLATES[side][1], 0.0) for side in INT1_PLATES}
    c2 = {side: charges[side].get(C2_PLATES[side], 0.0) for side in NODES}
    refresh = sum(value(part) for part in refresh_parts if part[0] == "mim")
    unit = mim.get((design.MIM_UNIT_WIDTH_UM, design.MIM_UNIT_WIDTH_UM))
    if unit is None or min(c2.values()) == 0 or refresh == 0:
        raise SystemExit("fe_noise: no MIM unit, C2 or CMFB refresh capacitor found on the summing nodes")
    if min(int1_sampling.values()) == 0:
        raise SystemExit("fe_noise: no sampling capacitor found on integrator 1's right plates")
    sampling, dac = (sum(value(part) for part in parts) for parts in int1_parts)
    return {"ota": ota_devices(elements), "charges": charges, "subtotals": subtotals, "c2": c2, "refresh": refresh, "unit": unit,
            "int1_charges": int1_charges, "int1_sampling": int1_sampling, "sampling": sampling, "dac": dac}


def noise_run(run_dir, env, parents, label, phase, state, output, elements_text):
    elements_text, analyses_text = noise_body(output, elements_text)
    deck, holds = frozen.small_signal_deck(env, FIXTURE, phase, parents, state, elements_text, analyses_text,
                                           f"noise of {output} in {phase}", PIXELS[label])
    folder = run_dir / label / f"noise_{output[2:-1]}"
    _, (_, error) = frozen.run_frozen(folder, "noise", deck, holds)
    try:
        freq, generators, total = ngspice.noise_generators(folder / "noise.raw")
    except (OSError, ValueError) as error:
        raise SystemExit(f"fe_noise: {error}") from None
    share = top_decade_share(freq, total ** 2)
    if share > TOP_DECADE_LIMIT:
        raise SystemExit(f"fe_noise: {share:.1%} of the noise of {output} at {label} lies in the sweep's last decade")
    return freq, generators, total, error


def read_terms(label, measured, spectra, temp):
    """Every noise term of one pixel in aF rms in band, and the figures behind them."""
    (freq, stored, stored_total, _), (freq_2, output, output_total, _) = spectra["stored"], spectra["sampled"]
    freq_3, int1_generators, _, _ = spectra["int1stored"]
    if not (np.array_equal(freq, freq_2) and np.array_equal(freq, freq_3)) or set(stored) != set(output):
        raise SystemExit(f"fe_noise: the noise runs at {label} differ in frequencies or generators")
    vx = design.VREFP - design.VREFN
    c2, ota = measured["c2"], measured["ota"]

    # FRONT END, STORED AND SAMPLED
    variances = {}
    for generator in stored:
        group = group_of(generator, ota)
        if group == "int1_ota":
            group = "int1_load"
        variance = noise.difference_variance(freq, stored[generator], output[generator], DELAY)
        variances[group] = variances.get(group, 0.0) + variance
    figures = {
        "stored_sample_uv": np.sqrt(np.trapezoid(stored_total ** 2, freq)) * 1e6,
        "output_sample_uv": np.sqrt(np.trapezoid(output_total ** 2, freq)) * 1e6,
        "read_uv": np.sqrt(max(sum(variances.values()), 0.0)) * 1e6,
    }
    terms = {}
    for group, variance in sorted(variances.items()):
        if variance < 0:
            raise SystemExit(f"fe_noise: negative read variance {variance:.3g} V^2 for {group} at {label}")
        terms[group] = noise.ota_noise_af(float(np.sqrt(variance)), c2["a"], vx)

    # INTEGRATOR 1
    int1_ota = [density for generator, density in int1_generators.items() if group_of(generator, ota) == "int1_ota"]
    if not int1_ota:
        raise SystemExit(f"fe_noise: the p1 run at {label} has no generator of integrator 1's OTA")
    int1_ota_volts = np.sqrt(noise.chopped_sample_variance(freq, np.sqrt(sum(d ** 2 for d in int1_ota))))
    int1_volts = noise.integrator_ktc_voltage_rms(measured["sampling"], measured["dac"], temp)
    terms["int1"] = noise.ota_noise_af(int1_volts, c2["a"], vx)
    terms["int1_ota"] = noise.ota_noise_af(float(int1_ota_volts), c2["a"], vx)
    figures["int1_input_uv"] = int1_volts * 1e6
    figures["int1_ota_input_uv"] = int1_ota_volts * 1e6

    # COMMON MODE
    totals = {side: sum(charges.values()) for side, charges in measured["charges"].items()}
    imbalance = noise.cm_imbalance_charge_rms(totals["a"], totals["b"], measured["refresh"], temp)
    terms["cm_imbalance"] = noise.charge_to_af(imbalance, vx)
    figures["node_a_ff"] = totals["a"] * 1e15
    figures["node_b_ff"] = totals["b"] * 1e15

    counted = {name: term for name, term in terms.items() if name not in UNCOUNTED}
    terms["front_end"] = noise.total_af({name: term for name, term in counted.items()
                                         if not name.startswith("int1")})
    terms["noise"] = noise.total_af(counted)
    return terms, figures


def main():
    env = frozen.environment()
    frozen.check_cells(env, FIXTURE)
    run_dir = Path(env["SIGNOFF_DIR"])
    temp = float(env["SIGNOFF_TEMP"])
    parents = frozen.parent_paths(FIXTURE)

    # FROZEN STATES AND CAPACITANCES
    states = frozen_states(run_dir, env, parents)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {label: pool.submit(capacitances, run_dir, env, parents, label, states[label]["p1"])
                   for label in PIXELS}
        measured = {label: future.result() for label, future in futures.items()}
    first = measured[next(iter(PIXELS))]
    print(f"cunit_ff = {first['unit'] * 1e15:.3f}")
    print(f"c2_ff = {first['c2']['a'] * 1e15:.1f}")
    print(f"refresh_ff = {first['refresh'] * 1e15:.1f}")
    print(f"int1_sampling_ff = {first['sampling'] * 1e15:.1f}")
    for label, values in measured.items():
        for (side, kind), subtotal in values["subtotals"].items():
            print(f"node_{side}_{kind}_{label}_ff = {subtotal * 1e15:.2f}")

    # .NOISE IN EACH PHASE
    jobs = []
    for label, values in measured.items():
        jobs += [(label, "p1", "v(stored)", stored_source(values["charges"], values["c2"])),
                 (label, "p2", "v(sampled)", sampled_source()),
                 (label, "p1", "v(int1stored)", int1_stored_source(values["int1_charges"], values["int1_sampling"]))]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: noise_run(run_dir, env, parents, job[0], job[1],
                                                      states[job[0]][job[1]], job[2], job[3]), jobs))
    spectra = {label: {} for label in PIXELS}
    for (label, phase, output, _), result in zip(jobs, results):
        spectra[label][output[2:-1]] = result
        print(f"hold_error_{output[2:-1]}_{label}_uv = {result[3] * 1e6:.3f}")

    # TERMS AT EACH PIXEL AND THE WORST
    terms, figures = {}, {}
    for label in PIXELS:
        terms[label], figures[label] = read_terms(label, measured[label], spectra[label], temp)
        for name, value in figures[label].items():
            stem, unit = name.rsplit("_", 1)
            print(f"{stem}_{label}_{unit} = {value:.2f}")
        for name, term in terms[label].items():
            print(f"{name}_{label}_af = {term:.3f}")
    for name in terms["167ff"]:
        label, worst = noise.worst({label: terms[label][name] for label in PIXELS})
        if name == "noise":
            print(f"noise_worst_pixel_ff = {PIXELS[label] * 1e15:.1f}")
        print(f"{name}_af = {worst:.3f}")
    for name in ("int1_input_uv", "int1_ota_input_uv"):
        _, worst = noise.worst({label: figures[label][name] for label in PIXELS})
        print(f"{name} = {worst:.2f}")


if __name__ == "__main__":
    main()
