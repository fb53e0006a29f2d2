import dataclasses
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from holvex import density, design

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ("model/model_bench.sv", "model/modulator_model.sv", "rtl/decimator.sv")
RATIO = 128  # decimation
FIT_RESIDUAL_LIMIT = 0.02  # of the DAC coefficient, worst cycle


@dataclass(frozen=True)
class Parameters:
    """Model parameters of one corner; voltages are differential, capacitances in fF."""
    fe_gain: float  # V/fF
    fe_zero_ff: float
    fe_bow: float  # V/fF^2 about fe_mid_ff
    fe_mid_ff: float
    int1_pole: float
    int1_input: float
    int1_dac: float  # V a cycle for a bit of +1
    int1_offset: float
    int1_chop: float  # offset that swaps sign every cycle
    int2_pole: float
    int2_input: float
    int2_dac: float
    int2_offset: float
    int2_settled: float  # share of integrator 2's step reached at the end of p1
    comparator_offset: float
    comparator_hysteresis: float
    comparator_polarity: float  # +1 when a positive input gives bs high
    fe_noise: float = 0.0  # V rms a sample, front-end output
    int1_noise: float = 0.0  # V rms a sample, integrator 1 input
    int2_noise: float = 0.0

    def quiet(self):
        return dataclasses.replace(self, fe_noise=0.0, int1_noise=0.0, int2_noise=0.0)

    def plusargs(self, seed=1):
        values = dataclasses.asdict(self)
        for name, value in values.items():
            if not math.isfinite(value):
                raise ValueError(f"model parameter {name} is {value!r}")
        return [f"+{name}={value:.12g}" for name, value in values.items()] + [f"+seed={int(seed)}"]


@dataclass(frozen=True)
class IntegratorRecord:
    """Both integrators' differential outputs at the end of each phase, one value a cycle.

    bits[n] is the bit used in p1 of cycle n, inputs[n] integrator 1's input at
    the end of p2 of cycle n. Cycles from release on are integrating, and the
    fit starts at cycle first.
    """
    bits: np.ndarray
    inputs: np.ndarray
    v1_p1: np.ndarray
    v1_p2: np.ndarray
    v2_p1: np.ndarray
    v2_p2: np.ndarray
    release: int
    first: int


def _vectors(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    length = arrays[0].shape
    for array in arrays:
        if array.ndim != 1 or array.shape != length:
            raise ValueError("record vectors must be one-dimensional and of one length")
        if not np.all(np.isfinite(array)):
            raise ValueError("record holds NaN or infinity")
    return arrays


def fit_front_end(pixels_f, outputs_v):
    """Gain, zero point and bow of the front end from three or more pixels in F."""
    pixels, outputs = _vectors(pixels_f, outputs_v)
    if pixels.size < 3:
        raise ValueError(f"the front end needs 3 pixel values or more, got {pixels.size}")
    pixels_ff = pixels * 1e15
    middle = float((pixels_ff.min() + pixels_ff.max()) / 2)
    bow, gain, level = np.polyfit(pixels_ff - middle, outputs, 2)
    if gain == 0:
        raise ValueError("the front end's output does not move with the pixel")
    return {"fe_gain": float(gain), "fe_zero_ff": middle - float(level / gain), "fe_bow": float(bow),
            "fe_mid_ff": middle}


def _least_squares(columns, target, name):
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError(f"{name}: the record does not excite every coefficient")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    return solution, float(np.max(np.abs(residual)))


def fit_integrators(record):
    """Difference-equation coefficients of both integrators, and the worst fit residuals."""
    bits, inputs, v1_p1, v1_p2, v2_p1, v2_p2 = _vectors(
        record.bits, record.inputs, record.v1_p1, record.v1_p2, record.v2_p1, record.v2_p2)
    if not np.all(np.abs(bits) == 1):
        raise ValueError("bits must be +1 or -1")
    if not 1 <= record.release <= record.first < bits.size - 6:
        raise ValueError(f"fit start {record.first} leaves too few of {bits.size} cycles")
    now = np.arange(record.first, bits.size)
    last = now - 1
    chop = (-1.0) ** (now - record.release)
    ones = np.ones(now.size)

    (pole1, input1, dac1, offset1, chop1), residual1 = _least_squares(
        [v1_p2[last], inputs[last], bits[now], ones, chop], v1_p2[now], "integrator 1")
    (pole2, input2, dac2, offset2), residual2 = _least_squares(
        [v2_p2[last], v1_p2[last], bits[now], ones], v2_p2[now], "integrator 2")
    step2 = v2_p2[now] - v2_p2[last]
    settled2 = float(np.dot(v2_p1[now] - v2_p2[last], step2) / np.dot(step2, step2))
    step1 = v1_p2[now] - v1_p2[last]
    settled1 = float(np.dot(v1_p1[now] - v1_p2[last], step1) / np.dot(step1, step1))

    for name, residual, dac in (("integrator 1", residual1, dac1), ("integrator 2", residual2, dac2)):
        if residual > FIT_RESIDUAL_LIMIT * abs(dac):
            raise ValueError(f"{name}: the difference equation misses a cycle by {residual * 1e3:.3g} mV, "
                             f"more than {FIT_RESIDUAL_LIMIT:.0%} of its DAC step")
    coefficients = {
        "int1_pole": pole1, "int1_input": input1, "int1_dac": dac1, "int1_offset": offset1, "int1_chop": chop1,
        "int2_pole": pole2, "int2_input": input2, "int2_dac": dac2, "int2_offset": offset2,
        "int2_settled": settled2,
    }
    report = {"int1_settled": settled1, "int1_residual": residual1, "int2_residual": residual2}
    return {name: float(value) for name, value in coefficients.items()}, report


def comparator_thresholds(levels, decisions):
    """Offset, hysteresis and polarity from a staircase that rises and falls back.

    The offset is the mean of the rising and falling trip points and the
    hysteresis half their difference; the polarity is +1 when the top of the
    staircase gives a high decision.
    """
    levels, decisions = _vectors(levels, decisions)
    turn = int(np.argmax(levels))
    if turn == 0 or turn == levels.size - 1 or not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("the staircase must rise and fall back, with 0 or 1 decisions")
    rising, falling = decisions[:turn + 1], decisions[turn:]
    if rising[0] == rising[-1] or falling[0] == falling[-1]:
        raise ValueError("the comparator does not trip within the staircase")

    def trip(section, values):
        flips = np.flatnonzero(section[1:] != section[:-1])
        if flips.size != 1:
            raise ValueError(f"the comparator trips {flips.size} times on one side of the staircase")
        return (values[flips[0]] + values[flips[0] + 1]) / 2

    up = trip(rising, levels[:turn + 1])
    down = trip(falling, levels[turn:])
    polarity = 1.0 if rising[-1] == 1 else -1.0
    return float((up + down) / 2), float((up - down) / 2), polarity


# RUNNING THE MODEL

def compile_model(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program), "-s", "model_bench",
                    *[str(ROOT / source) for source in SOURCES]], check=True, capture_output=True, text=True)
    return program


def read_integers(path):
    text = Path(path).read_text()
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values.append(int(line))
        except ValueError:
            raise ValueError(f"{path}:{number}: not an integer: {line.strip()!r}") from None
    return np.array(values, dtype=np.int64)


def run(program, folder, parameters, cycles, reset_cycles, stimulus, seed=1):
    """Run the compiled model; returns its bits and decimated words.

    stimulus is ("static", [pixel in F, ...], hold_cycles) or
    ("sine", mid in F, amplitude in F, cycles per period).
    """
    # vvp runs in the folder, so every path it is given is absolute.
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = Path(program).resolve()
    arguments = parameters.plusargs(seed) + [f"+cycles={int(cycles)}", f"+reset_cycles={int(reset_cycles)}",
                                             f"+bits={folder / 'bits.txt'}", f"+words={folder / 'words.txt'}"]
    if stimulus[0] == "static":
        _, pixels, hold = stimulus
        (folder / "pixels.txt").write_text("".join(f"{pixel * 1e15:.9g}\n" for pixel in pixels))
        arguments += [f"+pixels={folder / 'pixels.txt'}", f"+hold_cycles={int(hold)}"]
    elif stimulus[0] == "sine":
        _, middle, amplitude, period = stimulus
        arguments += [f"+sine_mid_ff={middle * 1e15:.12g}", f"+sine_amplitude_ff={amplitude * 1e15:.12g}",
                      f"+sine_cycles_per_period={period:.12g}"]
    else:
        raise ValueError(f"unknown stimulus {stimulus[0]!r}")
    job = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(job.stdout + job.stderr)
    if job.returncode != 0 or "FATAL" in job.stdout + job.stderr:
        raise RuntimeError(f"the model failed in {folder}, see model.log")
    bits = read_integers(folder / "bits.txt")
    if bits.size != cycles:
        raise RuntimeError(f"the model wrote {bits.size} bits in {folder}, expected {cycles}")
    return bits, read_integers(folder / "words.txt")


def static_densities(parameters, pixels, reset_cycles, settle_cycles, folder):
    """Windowed density of the model at each static pixel, each run from reset as a column read is."""
    folder = Path(folder)
    program = compile_model(folder)
    cycles = reset_cycles + settle_cycles + design.WINDOW_LENGTH
    densities = []
    for index, pixel in enumerate(pixels):
        bits, _ = run(program, folder / f"point{index}", parameters, cycles, reset_cycles,
                      ("static", [pixel], cycles))
        densities.append(density.windowed_density(bits, reset_cycles + settle_cycles))
    return densities


def nominal_parameters(fe_noise=0.5e-3):
    """The design's capacitor ratios with ideal blocks, and a front-end noise that dithers the loop."""
    unit_ff = design.MIM_UNIT * 1e15
    return Parameters(
        fe_gain=design.VX / (design.C2_UNITS * unit_ff), fe_zero_ff=design.CREF_UNITS * unit_ff, fe_bow=0.0,
        fe_mid_ff=design.CREF_UNITS * unit_ff,
        int1_pole=1.0, int1_input=design.CS1_UNITS / design.CI1_UNITS, int1_dac=-design.LOOP_A1 * design.VX,
        int1_offset=0.0, int1_chop=0.0,
        int2_pole=1.0, int2_input=design.LOOP_C2, int2_dac=-design.LOOP_B2 * design.VX, int2_offset=0.0,
        int2_settled=1.0, comparator_offset=0.0, comparator_hysteresis=0.0, comparator_polarity=1.0,
        fe_noise=fe_noise)


if __name__ == "__main__":
    print(" ".join(nominal_parameters().plusargs()))
