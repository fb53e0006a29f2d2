"""Small-signal analyses of the clocked column, frozen in one clock phase.

A switched-capacitor circuit has floating nodes, so a plain operating point
means nothing. The blocks are first run as a transient up to a chosen instant
of a phase. The small-signal deck then holds the clock static in that phase
and pins every free node to its frozen value through a 1 GH inductor, which
fixes the operating point and is an open circuit from 1 kHz up. A node that
a source already drives is left alone, because a second hold on it makes
the matrix singular.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from holvex import ngspice  # noqa: E402

NETLISTS = ROOT / "build" / "xschem"
KIT_DEVICES = "sky130_fd_pr__"
DRAWN = ("frontend",)  # taken from $SIGNOFF_NETLIST, extracted where signoff has its layout
SUPPORT = ("bias", "clockgen", "ota", "switch_boot")  # from build/xschem where signoff lists no such cell
HOLD_TOLERANCE = 1e-3  # V, largest held-node error after op

PERIOD = 1 / 512e3
RAMP = 2e-6
TSTART = RAMP + PERIOD
RESET_CYCLES = 3
CYCLES = 9
PHASE_POINT = 0.8  # share of the half period at which the state is taken
CPIX = 400e-15 / 2.4  # mid-scale pixel
CLINE = 30e-15

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# FIXTURES
# The front end alone carries integrator 1 as its sampling load, held in
# reset. The modulator adds integrator 2 and the comparator that loads it.
INSTANCES = {
    "frontend": ("xfe", "vdd 0 ib1 pix vrefn trim_gain trim_offset vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db "
                        "pixdrv fep fen"),
    "integrator1": ("xint1", "vdd 0 ib2 fep fen vrefp vrefn vcm vcmi y yb rsti rstib p1 p1b p1d p1db "
                             "p2 p2b p2d p2db v1p v1n"),
    "integrator2": ("xint2", "vdd 0 ib3 v1p v1n vrefp vrefn vcm vcmi y yb rsti rstib p1 p1b p1d p1db "
                             "p2 p2b p2d p2db v2p v2n"),
}
FIXTURES = {
    "frontend": ("frontend", "integrator1"),
    "modulator": ("frontend", "integrator1", "integrator2"),
}


def freeze_time(phase):
    """Instant in the last cycle: p1 is the clock's high half, p2 its low half."""
    cycle_start = TSTART + (CYCLES - 1) * PERIOD
    offset = PHASE_POINT * PERIOD / 2
    if phase == "p1":
        return cycle_start + offset
    if phase == "p2":
        return cycle_start + PERIOD / 2 + offset
    raise ValueError(f"unknown phase {phase!r}")


def environment():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR"):
        if key not in env:
            raise SystemExit(f"{key} is not set: run this bench through signoff")
    return env


def check_cells(env, fixture):
    """Fail early when the bench's cell list lacks a block that the fixture instantiates.

    Every instance below the fixture must reach a subcircuit of the cell list
    or of the parents, or a device of the kit.
    """
    parents = parent_paths(fixture)
    texts = [Path(env["SIGNOFF_NETLIST"]).read_text()]
    texts += [path.read_text() for path in parents.values() if path]
    definitions = {}
    for text in texts:
        definitions.update(ngspice.subcircuits(ngspice.cards(text)))
    missing = set()
    pending = ngspice.cards(blocks(fixture, parents))
    seen = set()
    while pending:
        words = pending.pop()
        if words[0][0] != "x":
            continue
        _, model = ngspice.element_nodes(words)
        if model in seen:
            continue
        seen.add(model)
        if model in definitions:
            pending += definitions[model][1]
        elif not model.startswith(KIT_DEVICES):
            missing.add(model)
    if missing:
        raise SystemExit(f"$SIGNOFF_NETLIST defines no {', '.join(sorted(missing))}: the {fixture} fixture "
                         "needs them in the bench's cell list")


def parent_paths(fixture, replaced=None):
    """Netlists of the fixture's parents, with any copies in place of the built ones.

    A drawn parent maps to None: it must come from $SIGNOFF_NETLIST, as the
    extracted layout, and never from its schematic in build/xschem. The
    blocks around the fixture come from build/xschem where the configuration
    lists no such cell, as in the front end's own.
    """
    paths = {name: None if name in DRAWN else NETLISTS / f"{name}.spice" for name in FIXTURES[fixture]}
    listed = ngspice.subcircuits(ngspice.cards(Path(environment()["SIGNOFF_NETLIST"]).read_text()))
    paths.update({name: NETLISTS / f"{name}.spice" for name in SUPPORT if name not in listed})
    for name, path in (replaced or {}).items():
        if name not in paths:
            raise ValueError(f"{name} is not a parent of the {fixture} fixture")
        paths[name] = path
    return paths


def includes(env, parents):
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {path}" for path in parents.values() if path]
    lines.append(f".include {ROOT}/benches/bench_sources.spice")
    return "\n".join(lines)


def model_of(name, path):
    """Subcircuit that a parent's instance calls: its own name, or the one a broken copy defines."""
    if path is None:
        return name
    definitions = ngspice.subcircuits(ngspice.cards(Path(path).read_text()))
    if name in definitions or len(definitions) != 1:
        return name
    return next(iter(definitions))


def blocks(fixture, parents, pixel=CPIX):
    lines = [
        "* PIXEL",
        f"cpixel pix pixdrv {pixel:.6g}",
        f"cline pix 0 {CLINE:.3g}",
        "",
        "* BLOCKS",
        "xbias vdd 0 ibias ib1 ib2 ib3 bias",
        "xclock vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen",
    ]
    for name in FIXTURES[fixture]:
        instance, nets = INSTANCES[name]
        lines.append(f"{instance} {nets} {model_of(name, parents[name])}")
    lines += ["cwfep fep 0 15f", "cwfen fen 0 15f", "cwv1p v1p 0 10f", "cwv1n v1n 0 10f"]
    if fixture == "modulator":
        lines += ["xcomp vdd 0 v2p v2n p2 q qb comparator", "cwv2p v2p 0 10f", "cwv2n v2n 0 10f"]
    else:
        lines.append("rdummy ib3 vdd 1g")
    return "\n".join(lines)


def bit_sources(fixture, release=None):
    """Zero-input bit pattern and the integrators' reset, through 100 ohm.

    The front end alone keeps integrator 1 in reset unless a release instant
    is given.
    """
    if fixture == "frontend" and release is None:
        reset = f"vsrc_rsti src_rsti 0 pwl(0 0 {RAMP} {{supply}})\nvsrc_rstib src_rstib 0 dc 0"
    else:
        release = TSTART + RESET_CYCLES * PERIOD if release is None else release
        reset = (f"vsrc_rsti src_rsti 0 pwl(0 0 {RAMP} {{supply}} {release} {{supply}} {release + 2e-9} 0)\n"
                 f"vsrc_rstib src_rstib 0 pwl(0 0 {RAMP} 0 {release} 0 {release + 2e-9} {{supply}})")
    edge = RAMP + 1.5 * PERIOD + 10e-9
    return f"""* BIT PATTERN AND INTEGRATOR RESET
vsrc_y src_y 0 pulse(0 {{supply}} {edge} 2n 2n {PERIOD - 2e-9} {2 * PERIOD})
vsrc_yb src_yb 0 pulse({{supply}} 0 {edge} 2n 2n {PERIOD - 2e-9} {2 * PERIOD})
{reset}
ry src_y y 100
ryb src_yb yb 100
rrsti src_rsti rsti 100
rrstib src_rstib rstib 100
"""


def static_bits(state):
    """The same pins held at their frozen levels."""
    lines = ["* BIT PATTERN AND INTEGRATOR RESET, FROZEN"]
    for pin in ("y", "yb", "rsti", "rstib"):
        if f"src_{pin}" not in state:
            raise RuntimeError(f"frozen state has no src_{pin}")
        lines.append(f"vsrc_{pin} src_{pin} 0 dc {state[f'src_{pin}']:.9g}")
        lines.append(f"r{pin} src_{pin} {pin} 100")
    return "\n".join(lines)


def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace")
    reason = ngspice.run_failure(log, result.returncode)
    if reason:
        raise RuntimeError(f"ngspice failed on {folder / name}.sp ({reason}), see {name}.log")
    failures = ngspice.operating_point_failures(log)
    if failures:
        raise RuntimeError(f"no operating point in {folder / name}.sp ({failures[0]}), see {name}.log")
    return log


def transient_head(env, fixture, parents, pixel, release):
    """Supply ramp, bench sources and blocks of a freeze transient."""
    return f"""{includes(env, parents)}
.param supply={env['SIGNOFF_VDD']}
vsupply vdd 0 pwl(0 0 {RAMP} {{supply}})
xsources vrefp vrefn vcmi vcm trim_gain trim_offset ibias clk rst bench_sources
+ supply={{supply}} ramp={RAMP} period={PERIOD} reset_cycles={RESET_CYCLES}
{bit_sources(fixture, release)}
{blocks(fixture, parents, pixel)}"""


def state_deck(title, body):
    """A transient deck that writes its saved points to state.raw."""
    return f"""* {title}
{body}
.control
set filetype=ascii
run
write state.raw
.endc
.end
"""


def transient_state(folder, env, fixture, phase, parents, pixel=CPIX, release=None):
    """Node voltages of the clocked blocks at the freeze instant of a phase."""
    stop = freeze_time(phase)
    deck = state_deck(f"{fixture} transient up to the {phase} freeze instant", f"""{transient_head(env, fixture, parents, pixel, release)}

.tran 10n {stop} {stop - 4e-9} 20n""")
    run(folder, "state", deck)
    return read_last_point(folder / "state.raw")


def transient_states(folder, env, fixture, parents, pixel=CPIX, release=None):
    """Node voltages at the freeze instants of both phases, from one transient.

    The run stops at the p2 instant and is saved from just before the p1
    instant, where a breakpoint source places a time point exactly.
    """
    first, last = freeze_time("p1"), freeze_time("p2")
    deck = state_deck(f"{fixture} transient up to the p1 and p2 freeze instants", f"""{transient_head(env, fixture, parents, pixel, release)}
vbreak breakpoint 0 pwl(0 0 {first} 0 {first + 1e-9} 1)
rbreak breakpoint 0 1meg

.tran 10n {last} {first - 4e-9} 20n""")
    run(folder, "state", deck)
    try:
        names, table = ngspice.read_raw(folder / "state.raw")
    except (OSError, ValueError) as error:
        raise RuntimeError(str(error)) from None
    kinds = [kind for _, kind in names]
    if "time" not in kinds:
        raise RuntimeError(f"{folder}/state.raw has no time")
    time = table[:, kinds.index("time")]
    nearest = int(abs(time - first).argmin())
    if abs(time[nearest] - first) > 1e-11:
        raise RuntimeError(f"{folder}/state.raw has no point at the p1 instant, {first:.9g} s")
    return {phase: ngspice.point_values(names, row)[0] for phase, row in (("p1", table[nearest]), ("p2", table[-1]))}


def read_last_point(path):
    """Node voltages at the last point of an ASCII rawfile."""
    try:
        voltages, _ = ngspice.read_raw_point(path)
    except (OSError, ValueError) as error:
        raise RuntimeError(str(error)) from None
    return voltages


def hooks(holds):
    """Inductor holds that pin each free node at its frozen value."""
    lines = []
    for index, (node, value) in enumerate(holds.items()):
        lines.append(f"lhold{index} {node} hold{index} 1g")
        lines.append(f"vhold{index} hold{index} 0 dc {value:.9g}")
    return "\n".join(lines)


def free_nodes(env, parents, deck, state):
    """The frozen nodes of a deck that no source or inductor already ties down.

    Holding a node that a source drives, such as vdd, closes a loop of
    voltage-defined branches, and ngspice then falls back to a transient
    operating point that the holds cannot steer.
    """
    elements = flat_elements(env, parents, deck)
    return {node: state[node] for node in ngspice.holdable_nodes(elements, state)}


def flat_elements(env, parents, deck):
    """Every element of a deck, flattened through the cells, the parents and the bench sources."""
    definitions = {}
    paths = [env["SIGNOFF_NETLIST"], ROOT / "benches" / "bench_sources.spice"]
    for path in paths + [path for path in parents.values() if path]:
        definitions.update(ngspice.subcircuits(ngspice.cards(Path(path).read_text())))
    return ngspice.flatten(ngspice.cards(deck, title=True), definitions)


def small_signal_deck(env, fixture, phase, parents, state, elements, analyses, title, pixel=CPIX):
    """Deck frozen in a phase, and the nodes that it holds.

    The control block first takes the operating point and writes it to
    held.raw for check_holds, then runs the analyses.
    """
    level = env["SIGNOFF_VDD"] if phase == "p1" else 0
    circuit = f"""* {title}
{includes(env, parents)}
.param supply={env['SIGNOFF_VDD']}
vsupply vdd 0 dc {{supply}}
xlevels vrefp vrefn vcmi vcm trim_gain trim_offset ibias clk rst bench_levels
+ supply={{supply}} clock_level={level}
{static_bits(state)}
{blocks(fixture, parents, pixel)}

{elements}
"""
    holds = free_nodes(env, parents, circuit, state)
    if not holds:
        raise RuntimeError(f"{title}: no free node to hold")
    deck = f"""{circuit}
* FROZEN STATE
{hooks(holds)}

.control
set filetype=ascii
op
write held.raw
{analyses}
.endc
.end
"""
    return deck, holds


def check_holds(folder, holds):
    """Largest error of a held node after op, and its node; raises beyond HOLD_TOLERANCE."""
    voltages = read_last_point(Path(folder) / "held.raw")
    missing = [node for node in holds if node not in voltages]
    if missing:
        raise RuntimeError(f"{folder}/held.raw has no {missing[0]}")
    node = max(holds, key=lambda name: abs(voltages[name] - holds[name]))
    error = abs(voltages[node] - holds[node])
    if error > HOLD_TOLERANCE:
        raise RuntimeError(f"{folder}: {node} lies {error * 1e3:.3g} mV from its frozen value after op")
    return node, error


def run_frozen(folder, name, deck, holds):
    """Run a frozen deck, then check its operating point against the frozen state."""
    log = run(folder, name, deck)
    return log, check_holds(folder, holds)


def drawn_definition(env, cell):
    """Ports and cards of a drawn parent in $SIGNOFF_NETLIST; fails when it is not there."""
    definitions = ngspice.subcircuits(ngspice.cards(Path(env["SIGNOFF_NETLIST"]).read_text()))
    if cell not in definitions:
        raise SystemExit(f"$SIGNOFF_NETLIST defines no {cell}: list it in the bench's cells")
    return definitions[cell]


def is_flat(env, cell):
    """True when a drawn parent is the flat extracted netlist, with no OTA instance left."""
    _, body = drawn_definition(env, cell)
    return not any(words[0] == "xota" for words in body)


def inner_net(env, parents, cell, path):
    """Top-level name of a net inside a parent, such as xota.rb in the front end.

    The flat extraction names x1/n as x1_n, so that is the name to look for there.
    """
    if parents[cell] is None and is_flat(env, cell):
        path = path.replace(".", "_")
    return f"{INSTANCES[cell][0]}.{path}"


def break_ota(folder, cell, source, ports, suffix, followers=None):
    """Copy of a parent netlist whose OTA has the given ports moved to new nets.

    A follower port is moved onto the same new net as the port that it
    follows, so a loop with two paths into the OTA is broken at one point.
    A drawn parent (source None) is copied from $SIGNOFF_NETLIST as
    {cell}_{suffix}. When it is the flat extraction, the OTA's elements on
    each port are found there by their nets inside the OTA.

    Returns the path of the copy and, for each moved port, the top-level paths
    of the original net and of the new one.
    """
    if source is None:
        cell_ports, body = drawn_definition(environment(), cell)
        lines = [f".subckt {cell}_{suffix} {' '.join(cell_ports)}", *(" ".join(words) for words in body), ".ends"]
    else:
        lines = Path(source).read_text().splitlines()
        cell_ports = subckt_ports("\n".join(lines), cell)
    ota_ports = subckt_ports((NETLISTS / "ota.spice").read_text(), "ota")
    number, words = ota_instance(lines)
    if words is None:
        if source is not None:
            raise RuntimeError(f"{cell}: no OTA instance xota")
        _, words = ota_instance((NETLISTS / f"{cell}.spice").read_text().splitlines())
        if words is None:
            raise RuntimeError(f"{cell}: no OTA instance xota in its schematic")
    nets = words[1:-1]
    if len(nets) != len(ota_ports):
        raise RuntimeError(f"{cell}: xota has {len(nets)} nets, the OTA {len(ota_ports)} ports")

    new_nets = list(nets)
    moved = []
    for port in ports:
        original = nets[ota_ports.index(port)]
        for member in (port, *(followers or {}).get(port, ())):
            new_nets[ota_ports.index(member)] = f"{original}_{suffix}"
        moved.append((top_path(cell, cell_ports, original), f"{INSTANCES[cell][0]}.{original}_{suffix}"))
    if number is None:
        lines = move_flat(lines, ota_ports, nets, new_nets)
    else:
        lines[number] = " ".join([words[0]] + new_nets + [words[-1]])
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{cell}_{suffix}.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy, moved


def ota_instance(lines):
    """Line number and words of the instance xota, or (None, None)."""
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == "xota" and words[-1].lower() == "ota":
            return number, words
    return None, None


def move_flat(lines, ota_ports, nets, new_nets):
    """Lines of a flat extraction with the OTA's elements on each moved port put on its new net.

    An element of the OTA is told from the parent's own by its nets inside
    the OTA (xota_...). Every one of them must be found.

    An extracted coupling capacitor between the port's net and the far plate
    of a moved capacitor (pix to xota_cms) lies in parallel with that
    capacitor, between the same two nets, and much of it is the capacitor's
    own plate edge and contact metal. It moves with the capacitor: left on the
    port's net it would close the loop around the break. Couplings to any
    other net of the OTA (xota_tail to xota_cms) stay where they are.
    """
    changes = [(port, net, new) for port, net, new in zip(ota_ports, nets, new_nets) if net != new]
    targets = {port: ota_port_elements(ota_ports, nets, port) for port, _, _ in changes}
    plates = {port: parallel_plates(wanted) for port, wanted in targets.items()}
    found = {port: set() for port in targets}
    result = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith((".", "*")):
            result.append(line)
            continue
        nodes, model = ngspice.element_nodes(words)
        moved_nodes = list(nodes)
        for port, net, new in changes:
            if net not in nodes:
                continue
            key = signature(model, ["<port>" if node == net else node for node in nodes])
            if key in targets[port]:
                moved_nodes = [new if node == net else node for node in moved_nodes]
                found[port].add(key)
            elif is_coupling(words, model) and set(nodes) - {net} <= plates[port] and len(set(nodes)) == 2:
                moved_nodes = [new if node == net else node for node in moved_nodes]
        result.append(" ".join([words[0], *moved_nodes, *words[1 + len(nodes):]]))
    for port, wanted in targets.items():
        if found[port] != wanted:
            raise RuntimeError(f"{len(wanted - found[port])} of the OTA's elements on {port} "
                               "are not in the extracted netlist")
    return result


def parallel_plates(signatures):
    """Far plates of the OTA's capacitors among the signatures of one port."""
    plates = set()
    for model, nodes in signatures:
        if model and model.startswith("sky130_fd_pr__cap_") and len(nodes) == 2 and None in nodes:
            plates.update(node for node in nodes if node is not None)
    return plates


def is_coupling(words, model):
    """True for a plain capacitor card, as the extraction writes its couplings."""
    return model is None and words[0][0] == "c"


def ota_port_elements(ota_ports, nets, port):
    """Signatures of the OTA's elements on one of its ports, named as in the flat extraction.

    An element on the port with no net inside the OTA cannot be told from the
    parent's own, so it fails.
    """
    definitions = {}
    for name in ("ota", "switch_boot"):
        definitions.update(ngspice.subcircuits(ngspice.cards((NETLISTS / f"{name}.spice").read_text())))
    _, body = definitions["ota"]
    mapping = {formal: "<port>" if formal == port else net for formal, net in zip(ota_ports, nets)}
    signatures = set()
    for element in ngspice.flatten(body, definitions, "xota.", mapping):
        if "<port>" not in element.nodes or element.model is None:
            continue
        nodes = [node.replace(".", "_") for node in element.nodes]
        if not any(node.startswith("xota_") for node in nodes):
            raise RuntimeError(f"the OTA's {element.name} on {port} has no inner net to find it by")
        signatures.add(signature(element.model, nodes))
    if not signatures:
        raise RuntimeError(f"the OTA has no device on {port}")
    return signatures


def signature(model, nodes):
    """Model and nodes of an element, the moved port as None, drain and source unordered."""
    nodes = [None if node == "<port>" else node for node in nodes]
    if model and model.startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")):
        drain, gate, source, body = nodes
        return model, (frozenset((drain, source)), gate, body)
    return model, tuple(nodes)


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$((?:\n\+.*$)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise RuntimeError(f"no subcircuit {name}")
    return (match.group(1) + " " + match.group(2).replace("+", " ")).split()


def top_path(cell, ports, net):
    """Flattened name of a parent's net: a port maps to the fixture's net."""
    instance, nets = INSTANCES[cell]
    if net in ports:
        return nets.split()[ports.index(net)]
    return f"{instance}.{net}".lower()
