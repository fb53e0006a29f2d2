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
NODES = {"a": "pix", "b": "xfe.sumb"}
C2_PLATES = {"a": "xfe.c2a", "b": "xfe.c2b"}
REFRESH_PLATE = ("frontend", "xota.rb")  # CMFB refresh capacitors' common plate
INT1_CAPACITORS = (("xint1.rsa", "xint1.lsa"), ("xint1.rsa", "xint1.lda"))  # sampling and DAC, one side
SAMPLED = {"b": ("xint1.lsb", "xint1.rsb"), "a": ("xint1.lsa", "xint1.rsa")}  # fep reaches lsb, fen lsa
MIM = "sky130_fd_pr__cap_mim_m3_1"
DELAY = frozen.PERIOD / 2  # from the p1 stored sample to the p2 output sample
WORKERS = 2

# The 1 GH holds shunt the floating summing nodes below a few hertz, so the
# sweep starts well above that resonance.
SWEEP = "dec 20 100 1e11"
TOP_DECADE_LIMIT = 0.01  # largest share of a run's variance in its last decade

# Generators are grouped by where they sit. Integrator 1's own devices are
# left out of the total because its kT/C term counts them. In the flat
# extraction the OTA's devices are known by their nets inside it instead.
GROUPS = (("xfe.xota.", "fe_ota"), ("xfe.", "fe_switches"), ("xbias.", "bias"),
          ("xclock.", "clock"), ("xint1.", "int1_load"))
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


def main():
    env = frozen.environment()
    frozen.check_cells(env, FIXTURE)
    run_dir = Path(env["SIGNOFF_DIR"])
    temp = float(env["SIGNOFF_TEMP"])
    parents = frozen.parent_paths(FIXTURE)

    # FROZEN STATES
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {phase: pool.submit(frozen.transient_state, run_dir / f"state_{phase}", env, FIXTURE,
                                      phase, parents) for phase in ("p1", "p2")}
        states = {phase: future.result() for phase, future in futures.items()}

    # WHAT SITS ON THE SUMMING NODES
    probe, _ = frozen.small_signal_deck(env, FIXTURE, "p1", parents, states["p1"], "", "", "netlist walk")
    elements = frozen.flat_elements(env, parents, probe)
    contents = {side: node_contents(elements, node) for side, node in NODES.items()}
    refresh_parts = node_contents(elements, frozen.inner_net(env, parents, *REFRESH_PLATE))
    int1_parts = [[part for part in node_contents(elements, top) if part[0] == "mim" and part[3] == bottom]
                  for top, bottom in INT1_CAPACITORS]
    sizes = sorted({part[1] for parts in [*contents.values(), refresh_parts, *int1_parts]
                    for part in parts if part[0] == "mim"})
    devices = sorted({part[1] for parts in contents.values() for part in parts if part[0] in ("gate", "junction")})

    # CAPACITANCES AT THIS CORNER, IN THE P1 STATE
    body, analyses = measure_body(sizes, devices)
    deck, holds = frozen.small_signal_deck(env, FIXTURE, "p1", parents, states["p1"], body, analyses,
                                           "front-end capacitances in p1")
    log, _ = frozen.run_frozen(run_dir / "capacitance", "capacitance", deck, holds)
    figures = ngspice.read_figures(log)

    def figure(name):
        if name not in figures:
            raise SystemExit(f"fe_noise: the capacitance run printed no {name}, see {run_dir}/capacitance")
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

    charges, totals = {}, {}
    for side, parts in contents.items():
        charges[side] = {}
        for kind in ("mim", "gate", "junction", "fixed"):
            subtotal = sum(value(part) for part in parts if part[0] == kind)
            print(f"node_{side}_{kind}_ff = {subtotal * 1e15:.2f}")
        for part in parts:
            charges[side][part[3]] = charges[side].get(part[3], 0.0) + value(part)
        totals[side] = sum(charges[side].values())
    c2 = {side: charges[side].get(C2_PLATES[side], 0.0) for side in NODES}
    refresh = sum(value(part) for part in refresh_parts if part[0] == "mim")
    unit = mim.get((design.MIM_UNIT_WIDTH_UM, design.MIM_UNIT_WIDTH_UM))
    if unit is None or min(c2.values()) == 0 or refresh == 0:
        raise SystemExit("fe_noise: no MIM unit, C2 or CMFB refresh capacitor found on the summing nodes")
    print(f"cunit_ff = {unit * 1e15:.3f}")
    print(f"c2_ff = {c2['a'] * 1e15:.1f}")
    print(f"refresh_ff = {refresh * 1e15:.1f}")
    print(f"node_a_ff = {totals['a'] * 1e15:.1f}")
    print(f"node_b_ff = {totals['b'] * 1e15:.1f}")

    # .NOISE IN EACH PHASE
    runs = {"p1": noise_body("v(stored)", stored_source(charges, c2)), "p2": noise_body("v(sampled)", sampled_source())}

    def noise_run(phase):
        elements_text, analyses_text = runs[phase]
        deck, holds = frozen.small_signal_deck(env, FIXTURE, phase, parents, states[phase], elements_text,
                                               analyses_text, f"front-end noise in {phase}")
        folder = run_dir / f"noise_{phase}"
        _, (_, error) = frozen.run_frozen(folder, "noise", deck, holds)
        print(f"hold_error_{phase}_uv = {error * 1e6:.3f}")
        try:
            return ngspice.noise_generators(folder / "noise.raw")
        except (OSError, ValueError) as error:
            raise SystemExit(f"fe_noise: {error}") from None

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        spectra = dict(zip(("p1", "p2"), pool.map(noise_run, ("p1", "p2"))))
    (freq, stored, stored_total), (freq_2, output, output_total) = spectra["p1"], spectra["p2"]
    if not np.array_equal(freq, freq_2) or set(stored) != set(output):
        raise SystemExit("fe_noise: the two noise runs differ in frequencies or generators")
    for phase, total in (("p1", stored_total), ("p2", output_total)):
        share = top_decade_share(freq, total ** 2)
        if share > TOP_DECADE_LIMIT:
            raise SystemExit(f"fe_noise: {share:.1%} of the {phase} noise lies in the sweep's last decade")

    # READ NOISE BY GROUP
    ota = ota_devices(elements)
    variances = {}
    for generator in stored:
        group = group_of(generator, ota)
        variance = noise.difference_variance(freq, stored[generator], output[generator], DELAY)
        variances[group] = variances.get(group, 0.0) + variance
    stored_v = np.sqrt(np.trapezoid(stored_total ** 2, freq))
    output_v = np.sqrt(np.trapezoid(output_total ** 2, freq))
    print(f"stored_sample_uv = {stored_v * 1e6:.2f}")
    print(f"output_sample_uv = {output_v * 1e6:.2f}")
    print(f"read_uv = {np.sqrt(max(sum(variances.values()), 0.0)) * 1e6:.2f}")

    vx = design.VREFP - design.VREFN
    terms = {}
    for group, variance in sorted(variances.items()):
        if variance < 0:
            raise SystemExit(f"fe_noise: negative read variance {variance:.3g} V^2 for {group}")
        terms[group] = noise.ota_noise_af(float(np.sqrt(variance)), c2["a"], vx)

    # INTEGRATOR 1 AND COMMON-MODE TERMS
    sampling, dac = (sum(value(part) for part in parts) for parts in int1_parts)
    if sampling == 0:
        raise SystemExit("fe_noise: no sampling capacitor found in integrator 1")
    int1_volts = noise.integrator_ktc_voltage_rms(sampling, dac, temp)
    terms["int1"] = noise.ota_noise_af(int1_volts, c2["a"], vx)
    imbalance = noise.cm_imbalance_charge_rms(totals["a"], totals["b"], refresh, temp)
    terms["cm_imbalance"] = noise.charge_to_af(imbalance, vx)
    print(f"int1_input_uv = {int1_volts * 1e6:.2f}")
    for name, term in terms.items():
        print(f"{name}_af = {term:.3f}")
    print(f"noise_af = {noise.total_af({name: term for name, term in terms.items() if name not in UNCOUNTED}):.3f}")


if __name__ == "__main__":
    main()
