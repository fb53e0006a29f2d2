import math
import re
from collections import namedtuple
from pathlib import Path

import numpy as np

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")


def read_wrdata(path, columns, complex_values=False):
    """Read a wrdata file written without wr_singlescale or wr_vecnames.

    columns names the vectors in the order of the wrdata command. Each vector
    takes a scale column and a value column, or a scale, a real and an
    imaginary column when complex_values is set (as for an ac run). Returns
    the scale and a dict of value arrays.
    """
    names = list(columns)
    if not names:
        raise ValueError("no vector names given")
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file {path} does not exist")

    width = 3 if complex_values else 2
    expected = width * len(names)
    rows = []
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != expected:
                raise ValueError(
                    f"{path}:{number}: {len(fields)} columns, expected {expected} "
                    f"for {len(names)} vectors")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric text: {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"wrdata file {path} holds no data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: data hold NaN or infinity")
    scale = table[:, 0]
    values = {}
    for index, name in enumerate(names):
        block = table[:, index * width:(index + 1) * width]
        if not np.array_equal(block[:, 0], scale):
            raise ValueError(f"{path}: the scale of {name} differs from the first vector's")
        values[name] = block[:, 1] + 1j * block[:, 2] if complex_values else block[:, 1]
    return scale, values


def sample_bits(time, v, instants, threshold):
    """0/1 for v above threshold at each instant, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if time.ndim != 1 or time.shape != v.shape or time.size < 2:
        raise ValueError("time and v must be vectors of one length, with 2 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(v)) and np.all(np.isfinite(instants))
            and np.isfinite(threshold)):
        raise ValueError("time, v, instants or threshold hold NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        raise ValueError(
            f"instant {instants[outside][0]:.6g} s lies outside the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")

    return (np.interp(instants, time, v) > threshold).astype(np.uint8)


def read_figures(text):
    """Parse 'name = number' lines, as echo prints them, into a dict.

    A figure line holds one token after the equals sign. Lines of any other
    form are skipped, among them the measure reports of ngspice, which carry
    more text after the value (at=, targ=, trig=). A figure line with nothing
    after the equals sign, a value that is not a finite number, or a name
    given twice raises ValueError.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value_text = match.group(1), match.group(2).strip()
        if len(value_text.split()) > 1:
            continue
        try:
            value = float(value_text)
        except ValueError:
            raise ValueError(f"line {number}: figure {name} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"line {number}: figure {name} is {value_text}")
        if name in figures:
            raise ValueError(f"line {number}: figure {name} is given twice")
        figures[name] = value
    return figures


# OPERATING POINT

OPERATING_POINT_FAILURES = (
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"gmin stepping failed", re.IGNORECASE),
    re.compile(r"source stepping failed", re.IGNORECASE),
    re.compile(r"transient op started", re.IGNORECASE),
)


RUN_FAILURE = re.compile(r"^\s*(Error|.*simulation\(s\) aborted|.*Timestep too small).*$",
                         re.MULTILINE | re.IGNORECASE)


def run_failure(log, returncode):
    """Why an ngspice run failed, from its log and exit code, or None."""
    failure = RUN_FAILURE.search(log)
    if failure:
        return failure.group(0).strip()
    if returncode != 0:
        return f"exit code {returncode}"
    return None


def operating_point_failures(log):
    """Log lines that show a failed operating point.

    ngspice answers a singular matrix with gmin and source stepping, and when
    both fail it takes a transient operating point with no more than a note,
    which leaves floating nodes wherever they land.
    """
    lines = []
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in OPERATING_POINT_FAILURES):
            lines.append(line.strip())
    return lines


def read_raw(path):
    """Every point of a real ASCII rawfile.

    Returns the variables as (lower-case name, kind) pairs and an array with
    one row per point and one column per variable.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"rawfile {path} does not exist")
    header, marker, values = path.read_text(errors="replace").partition("\nValues:\n")
    _, listing, variables = header.partition("\nVariables:\n")
    if not marker or not listing:
        raise ValueError(f"{path}: not an ASCII rawfile")
    if re.search(r"^Flags:.*complex", header, re.MULTILINE | re.IGNORECASE):
        raise ValueError(f"{path}: complex data, expected a real analysis")
    names = [(name.lower(), kind) for name, kind in
             re.findall(r"^[ \t]*\d+[ \t]+(\S+)[ \t]+(\S+)[^\n]*$", variables, re.MULTILINE)]
    declared = re.search(r"^No\. Variables:\s*(\d+)", header, re.MULTILINE)
    count = len(names)
    if count == 0 or not declared or int(declared.group(1)) != count:
        raise ValueError(f"{path}: the variable list does not match its count")
    numbers = values.split()
    if len(numbers) < count + 1 or len(numbers) % (count + 1):
        raise ValueError(f"{path}: no data or an incomplete point")

    # Each point is an index followed by one value per variable.
    try:
        table = np.array(numbers, dtype=float).reshape(-1, count + 1)[:, 1:]
    except ValueError:
        raise ValueError(f"{path}: non-numeric data") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: data hold NaN or infinity")
    return names, table


def read_raw_point(path, point=-1):
    """Voltages and currents at one point of an ASCII rawfile.

    Returns two dicts keyed by lower-case name, the voltages by node name
    (v(...) removed) and the currents as ngspice names them (i(...)).
    """
    names, table = read_raw(path)
    if not -len(table) <= point < len(table):
        raise ValueError(f"{path}: no point {point} among {len(table)}")
    return point_values(names, table[point])


def point_values(names, row):
    """Voltages and currents of one row of a rawfile's table, keyed as read_raw_point keys them."""
    voltages, currents = {}, {}
    for (name, kind), value in zip(names, row):
        if kind == "voltage":
            voltages[re.sub(r"^v\((.*)\)$", r"\1", name)] = float(value)
        elif kind == "current":
            currents[name] = float(value)
    return voltages, currents


def noise_generators(path):
    """Output noise densities of every noise generator, from a written noise1 plot.

    ngspice writes, with a summary count on the noise command, one density
    per device and one per generator of it, in V/sqrt(Hz). Returns the frequency, the
    generators' densities keyed by name without the onoise_ prefix, and
    the total onoise_spectrum. The generators' powers must add up to the
    total.
    """
    names, table = read_raw(path)
    columns = {name: table[:, index] for index, (name, _) in enumerate(names)}
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in columns:
            raise ValueError(f"{path}: no {needed}")
    frequency, total = columns["frequency"], columns["onoise_spectrum"]
    outputs = sorted(name for name in columns if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum")
    if not outputs:
        raise ValueError(f"{path}: no device densities; give the noise command a summary count")

    # A name that starts another name, followed by an underscore or a dot, is
    # a device total. Resistors name their generators r1_thermal, MOSFETs of
    # a subcircuit m.x1.m1.id.
    devices = {name for name, following in zip(outputs, outputs[1:])
               if following.startswith((name + "_", name + "."))}
    generators = {name[len("onoise_"):]: columns[name] for name in outputs if name not in devices}
    power = sum(density ** 2 for density in generators.values())
    if not np.allclose(power, total ** 2, rtol=1e-3, atol=1e-3 * float(np.max(total ** 2))):
        raise ValueError(f"{path}: the generators do not add up to onoise_spectrum")
    return frequency, generators, total


# NETLIST

GROUND = ("0", "gnd")
Element = namedtuple("Element", "name nodes model words")
TWO_NODES = "rclvidfhb"
VOLTAGE_BRANCHES = "vehl"  # voltage sources and inductors, shorts at DC


def cards(text, title=False):
    """Logical lines of a SPICE text as lower-case words.

    Continuations are joined; comments, control blocks and the title line
    (with title set) are dropped. Quoted and braced expressions become 0,
    because they hold no node and may hold spaces.
    """
    lines = text.splitlines()[1:] if title else text.splitlines()
    joined = []
    control = False
    for number, raw in enumerate(lines, start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".control"):
            control = True
            continue
        if lower.startswith(".endc"):
            control = False
            continue
        if control:
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"line {number}: continuation before any card")
            joined[-1] += " " + line[1:]
            continue
        joined.append(line)
    result = []
    for line in joined:
        line = re.sub(r"'[^']*'|\{[^}]*\}", "0", line)
        line = re.sub(r"\s[$;].*$", "", line)
        line = re.sub(r"\s*=\s*", "=", line)
        result.append(line.lower().split())
    return result


def subcircuits(card_list):
    """Definitions in a list of cards: name to (ports, cards), nested ones included."""
    definitions = {}
    stack = []
    for words in card_list:
        keyword = words[0]
        if keyword == ".subckt":
            if len(words) < 2:
                raise ValueError(".subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            stack.append((words[1], ports, []))
        elif keyword == ".ends":
            if not stack:
                raise ValueError(".ends without .subckt")
            name, ports, body = stack.pop()
            definitions.setdefault(name, (ports, body))
        elif stack:
            stack[-1][2].append(words)
    if stack:
        raise ValueError(f"subcircuit {stack[-1][0]} has no .ends")
    return definitions


def element_nodes(words):
    """Nodes of one element card, and the subcircuit name for an instance."""
    name = words[0]
    kind = name[0]
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            raise ValueError(f"instance {name} names no subcircuit")
        return plain[:-1], plain[-1]
    if kind in TWO_NODES:
        count = 2
    elif kind in "eg":
        count = 2 if len(words) > 3 and words[3] in ("poly", "value", "vol", "cur", "table") else 4
    elif kind == "m":
        count = 4
    elif kind == "j":
        count = 3
    else:
        raise ValueError(f"element {name}: unknown kind")
    if len(words) < count + 1:
        raise ValueError(f"element {name} has fewer than {count} nodes")
    return words[1:1 + count], None


def flatten(card_list, definitions, prefix="", ports=None):
    """Every element under a list of cards, flat and named as ngspice names it.

    Instances of a known subcircuit are expanded, and any other instance (a
    device of the kit) stays one element. Inner nets are named by their
    instance path, x1.x2.net.
    """
    ports = ports or {}

    def net(node):
        if node in GROUND:
            return "0"
        return ports.get(node, prefix + node)

    elements = []
    for words in card_list:
        if words[0].startswith("."):
            continue
        nodes, model = element_nodes(words)
        if model in definitions:
            formal, body = definitions[model]
            if len(nodes) != len(formal):
                raise ValueError(f"instance {prefix}{words[0]} has {len(nodes)} nodes, "
                                 f"subcircuit {model} {len(formal)} ports")
            mapping = {port: net(node) for port, node in zip(formal, nodes)}
            elements += flatten(body, definitions, f"{prefix}{words[0]}.", mapping)
        else:
            elements.append(Element(prefix + words[0], [net(node) for node in nodes], model, words))
    return elements


def voltage_branch(element):
    """True for an element that sets the voltage across its first two nodes at DC."""
    kind = element.name.rsplit(".", 1)[-1][0]
    if kind == "b":
        return any(word.startswith("v=") for word in element.words)
    return kind in VOLTAGE_BRANCHES


def holdable_nodes(elements, candidates):
    """The candidates that a hold (an inductor to a source) can pin.

    A node tied to ground, or to a node already held, through voltage sources
    and inductors would close a loop of voltage-defined branches, which makes
    the matrix singular. Such a node is left out, and so is a candidate that
    no element touches. Returns the held nodes in sorted order.
    """
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    present = set()
    for element in elements:
        present.update(element.nodes)
        if voltage_branch(element):
            first, second = find(element.nodes[0]), find(element.nodes[1])
            parent[first] = second

    held = []
    taken = {find("0")}
    for node in sorted(candidates):
        if node not in present:
            continue
        root = find(node)
        if root in taken:
            continue
        taken.add(root)
        held.append(node)
    return held
