import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from holvex.ngspice import (cards, flatten, holdable_nodes, noise_generators, operating_point_failures, read_figures,
                            read_raw, read_raw_point, read_wrdata, run_failure, sample_bits, subcircuits)

CASES = Path(__file__).parent / "cases"
TAU = 1e-6  # R1 * C1 of the deck
RISE = 1e-9


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("rc")
    result = subprocess.run([ngspice, "-b", str(CASES / "wrdata_rc.sp")], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return folder, result.stdout


# REAL NGSPICE OUTPUT

def test_transient_columns(rc_run):
    folder, _ = rc_run
    time, values = read_wrdata(folder / "rc_tran.txt", ["v(a)", "v(b)"])

    assert time[0] == 0 and time[-1] == pytest.approx(5e-6)
    assert values["v(a)"][-1] == pytest.approx(1.0)
    settled = time > 10 * RISE
    exact = 1 - np.exp(-(time[settled] - RISE / 2) / TAU)
    assert values["v(b)"][settled] == pytest.approx(exact, abs=2e-3)


def test_ac_columns_are_complex(rc_run):
    folder, _ = rc_run
    freq, values = read_wrdata(folder / "rc_ac.txt", ["v(b)", "i(V1)"], complex_values=True)
    s = 2j * np.pi * freq

    assert freq[0] == pytest.approx(1e3)
    assert values["v(b)"] == pytest.approx(1 / (1 + s * TAU), rel=1e-5)
    # ngspice counts source current from + through the source to -
    assert values["i(V1)"] == pytest.approx(-s * 1e-9 / (1 + s * TAU), rel=1e-5)


def test_echo_figures(rc_run):
    _, stdout = rc_run
    figures = read_figures(stdout)

    assert figures["tau_s"] == pytest.approx(TAU, rel=1e-4)
    assert figures["t_half_s"] == pytest.approx(TAU * np.log(2) + RISE / 2, rel=1e-3)


def test_sample_bits_on_transient(rc_run):
    folder, _ = rc_run
    time, values = read_wrdata(folder / "rc_tran.txt", ["v(a)", "v(b)"])

    bits = sample_bits(time, values["v(b)"], [0.5e-6, 0.68e-6, 0.71e-6, 2e-6], 0.5)
    assert bits.tolist() == [0, 0, 1, 1]
    assert sample_bits(time, values["v(b)"], [2e-6], 0.9).tolist() == [0]


# READ_WRDATA FAULTS

def test_wrong_column_count(rc_run):
    folder, _ = rc_run
    with pytest.raises(ValueError, match="4 columns, expected 6"):
        read_wrdata(folder / "rc_tran.txt", ["v(a)", "v(b)"], complex_values=True)
    with pytest.raises(ValueError, match="4 columns, expected 6"):
        read_wrdata(folder / "rc_tran.txt", ["v(a)", "v(b)", "v(c)"])
    with pytest.raises(ValueError, match="6 columns, expected 4"):
        read_wrdata(folder / "rc_ac.txt", ["v(b)", "i(V1)"])


@pytest.mark.parametrize("name, error, message", [
    ("missing.txt", FileNotFoundError, "does not exist"),
    ("wrdata_empty.txt", ValueError, "holds no data"),
    ("wrdata_blank.txt", ValueError, "holds no data"),
    ("wrdata_truncated.txt", ValueError, ":3: 3 columns, expected 4"),
    ("wrdata_header.txt", ValueError, ":1: non-numeric text"),
    ("wrdata_garbled.txt", ValueError, ":3: non-numeric text"),
    ("wrdata_nan.txt", ValueError, "NaN"),
    ("wrdata_scale_mismatch.txt", ValueError, "scale of v"),
])
def test_bad_files(name, error, message):
    with pytest.raises(error, match=message):
        read_wrdata(CASES / name, ["v(a)", "v(b)"])


def test_no_names():
    with pytest.raises(ValueError, match="no vector names"):
        read_wrdata(CASES / "wrdata_header.txt", [])


# SAMPLE_BITS

def test_sample_bits_interpolates():
    time = [0.0, 1.0, 2.0]
    v = [0.0, 1.0, 0.0]

    assert sample_bits(time, v, [0.5, 1.5, 1.7, 0.3], 0.4).tolist() == [1, 1, 0, 0]
    assert sample_bits(time, v, [0.0, 2.0], -0.1).tolist() == [1, 1]


@pytest.mark.parametrize("time, v, instants, message", [
    ([0, 1, 2], [0, 1, 0], [2.5], "outside the data"),
    ([0, 1, 2], [0, 1, 0], [-0.1, 1.0], "outside the data"),
    ([0, 2, 1], [0, 1, 0], [0.5], "must not decrease"),
    ([0, 1, 2], [0, 1], [0.5], "one length"),
    ([0, 1, 2], [0, np.nan, 0], [0.5], "NaN"),
    ([0, 1, 2], [0, 1, 0], [np.nan], "NaN"),
])
def test_sample_bits_rejects(time, v, instants, message):
    with pytest.raises(ValueError, match=message):
        sample_bits(time, v, instants, 0.5)


def test_sample_bits_rejects_nan_threshold():
    with pytest.raises(ValueError, match="NaN"):
        sample_bits([0, 1, 2], [0, 1, 0], [0.5], float("nan"))


# READ_FIGURES

def test_figures_from_log():
    figures = read_figures((CASES / "figures_log.txt").read_text())

    assert figures == {"inl_pct": 0.0412, "step_mv": -1.25, "gain_db": 66.3}


@pytest.mark.parametrize("text, message", [
    ("t_half_s = \n", "has no number"),
    ("noise_af = nan\n", "is nan"),
    ("idd_ua = -inf\n", "is -inf"),
    ("gain_db = abc\n", "has no number"),
    ("gain_db = 3\ngain_db = 4\n", "given twice"),
])
def test_figures_reject(text, message):
    with pytest.raises(ValueError, match=message):
        read_figures("Circuit: bench\n" + text)


# OPERATING POINT FAILURES

def run_case(folder, name):
    result = subprocess.run([shutil.which("ngspice"), "-b", str(CASES / name)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout + result.stderr


def test_hold_on_a_driven_node_is_caught(tmp_path):
    log = run_case(tmp_path, "hold_singular.sp")
    failures = operating_point_failures(log)

    assert any("singular matrix" in line for line in failures)
    assert "Note: Transient op started" in failures
    assert any("source stepping failed" in line for line in failures)


def test_hold_on_a_free_node_passes(tmp_path):
    log = run_case(tmp_path, "hold_free.sp")
    voltages, currents = read_raw_point(tmp_path / "held.raw")

    assert operating_point_failures(log) == []
    assert voltages["b"] == pytest.approx(0.7, abs=1e-9)
    assert voltages["a"] == pytest.approx(1.8, abs=1e-9)
    assert currents["i(lhold0)"] == pytest.approx(0.0, abs=1e-12)


def test_failure_lines_of_a_log():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")

    assert operating_point_failures(log) == ["Warning: Dynamic gmin stepping failed"]
    assert operating_point_failures("Note: Starting dynamic gmin stepping\n") == []


# RAWFILES

def test_raw_point_of_a_transient(rc_run):
    folder, _ = rc_run
    names, table = read_raw(folder / "rc_tran.raw")

    assert ("v(b)", "voltage") in names
    voltages, _ = read_raw_point(folder / "rc_tran.raw")
    assert voltages["a"] == pytest.approx(1.0)
    first, _ = read_raw_point(folder / "rc_tran.raw", 0)
    assert first["b"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("text, message", [
    ("Title: x\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t1.0\n",
     "incomplete point"),
    ("Title: x\nNo. Variables: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t1.0\t2.0\n",
     "does not match its count"),
    ("Title: x\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t1.0\tabc\n",
     "non-numeric"),
    ("Title: x\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t1.0\tnan\n",
     "NaN"),
    ("Title: x\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n", "not an ASCII rawfile"),
    ("Title: x\nFlags: complex\nNo. Variables: 2\nVariables:\n\t0\tf\tfrequency\n\t1\tv(a)\tvoltage\n"
     "Values:\n 0\t1.0,0\t1.0,0\n", "complex"),
])
def test_raw_rejects(tmp_path, text, message):
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_raw(path)


def test_raw_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "missing.raw")


# NOISE GENERATORS

def test_divider_generators(tmp_path):
    run_case(tmp_path, "noise_divider.sp")
    freq, generators, total = noise_generators(tmp_path / "noise.raw")

    # each resistor's 4kT/R current into 1k || 3k at 300.15 K, 1 kHz
    four_kt = 4 * 1.380649e-23 * 300.15
    assert freq[0] == pytest.approx(1e3)
    assert generators["r1_thermal"][0] == pytest.approx(math.sqrt(four_kt / 1e3) * 750, rel=1e-3)
    assert generators["r2_thermal"][0] == pytest.approx(math.sqrt(four_kt / 3e3) * 750, rel=1e-3)
    assert "r1" not in generators and "r2" not in generators
    assert total[0] == pytest.approx(math.sqrt(four_kt * 750), rel=1e-3)


def test_generators_must_add_up(tmp_path):
    run_case(tmp_path, "noise_divider.sp")
    text = (tmp_path / "noise.raw").read_text()
    # Renaming r2's thermal density drops it from the generators.
    (tmp_path / "short.raw").write_text(text.replace("onoise_r2_thermal", "xnoise_r2_thermal"))
    with pytest.raises(ValueError, match="do not add up"):
        noise_generators(tmp_path / "short.raw")


def test_generators_need_a_summary(tmp_path):
    deck = (CASES / "noise_divider.sp").read_text().replace("1e6 1\n", "1e6\n")
    (tmp_path / "plain.sp").write_text(deck)
    subprocess.run([shutil.which("ngspice"), "-b", "plain.sp"], cwd=tmp_path, capture_output=True, timeout=120)
    with pytest.raises(ValueError, match="summary count"):
        noise_generators(tmp_path / "noise.raw")


# NETLISTS

NETLIST = """* title line
.subckt gate vdd out
vtie out vdd dc 0
.ends gate
.subckt inner a b vdd
r1 a mid 1k
c1 mid b 'w * 2 +
+ 1' m=1
xg vdd held gate
xm1 b held mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inner
vsupply vdd 0 dc 1.8
rfeed vdd top 100
x1 top gnd vdd inner
lchain node1 node2 1
vfloat node2 node3 dc 0.1
cchain node3 0 1f
.control
op
.endc
.end
"""


def elements_of(text):
    return flatten(cards(text, title=True), subcircuits(cards(text, title=True)))


def test_flatten_names_like_ngspice():
    elements = {element.name: element for element in elements_of(NETLIST)}

    assert elements["x1.r1"].nodes == ["top", "x1.mid"]
    assert elements["x1.c1"].nodes == ["x1.mid", "0"]
    assert elements["x1.xg.vtie"].nodes == ["x1.held", "vdd"]
    assert elements["x1.xm1"].model == "sky130_fd_pr__nfet_01v8"
    assert elements["x1.xm1"].nodes == ["0", "x1.held", "x1.mid", "0"]
    assert "op" not in " ".join(elements)


def test_holds_skip_driven_nodes():
    candidates = ["vdd", "top", "x1.mid", "x1.held", "node1", "node2", "node3", "gone"]

    held = holdable_nodes(elements_of(NETLIST), candidates)

    # vdd and the tied gate are driven; node1 to node3 form one chain of
    # voltage-defined branches, of which one node is held.
    assert held == ["node1", "top", "x1.mid"]
    assert holdable_nodes(elements_of(NETLIST), list(reversed(candidates))) == held


def test_voltage_defined_b_source():
    text = "* t\nb1 out 0 v = v(a) * 2\nb2 cur 0 i = v(a)\nr1 a 0 1k\nr2 cur 0 1k\nr3 out 0 1k\n"

    assert holdable_nodes(elements_of(text), ["out", "cur", "a"]) == ["a", "cur"]


@pytest.mark.parametrize("text, message", [
    ("* t\n+ r1 a b 1k\n", "continuation before any card"),
    ("* t\n.subckt s a\nr1 a 0 1k\n", "has no .ends"),
    ("* t\n.ends\n", ".ends without .subckt"),
    ("* t\nq1 c b e model\n", "unknown kind"),
    ("* t\nr1 a\n", "fewer than 2 nodes"),
    ("* t\n.subckt s a b\nr1 a b 1k\n.ends\nx1 n1 s\n", "1 nodes, subcircuit s 2 ports"),
])
def test_netlist_rejects(text, message):
    with pytest.raises(ValueError, match=message):
        elements_of(text)


def test_generators_of_subcircuit_devices(tmp_path):
    # Devices below a subcircuit name their generators with a dot.
    names = ["frequency", "onoise.m.x1.m1.mn", "onoise.m.x1.m1.mn.id", "onoise.m.x1.m1.mn.1overf",
             "onoise_r.x1.r1", "onoise_r.x1.r1_thermal", "onoise_spectrum"]
    rows = [[1e3, 5e-9, 3e-9, 4e-9, 12e-9, 12e-9, 13e-9], [1e4, 5e-9, 4e-9, 3e-9, 12e-9, 12e-9, 13e-9]]
    lines = ["Title: x", "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]:e}")
        lines += [f"\t{value:e}" for value in row[1:]]
    (tmp_path / "noise.raw").write_text("\n".join(lines) + "\n")

    _, generators, _ = noise_generators(tmp_path / "noise.raw")

    assert sorted(generators) == ["m.x1.m1.mn.1overf", "m.x1.m1.mn.id", "r.x1.r1_thermal"]
    assert generators["m.x1.m1.mn.id"].tolist() == pytest.approx([3e-9, 4e-9])


def test_run_failure_names_the_log_line_or_the_exit_code():
    assert run_failure("Note: no errors\n", 0) is None
    assert run_failure("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n", 0) == \
        "doAnalyses: TRAN:  Timestep too small; time = 1e-06"
    assert run_failure("Error: no such vector v(x)\n", 1) == "Error: no such vector v(x)"
    assert run_failure("", 139) == "exit code 139"
