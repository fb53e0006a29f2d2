"""SNDR of the modulator model for a -6 dBFS capacitance sine, with the corner's measured noise."""

import dataclasses
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks  # noqa: E402
from holvex import design, model, ngspice, noise, words  # noqa: E402

# STIMULUS
# A coherent bin of the decimated words: 63 cycles in 1024 words of 4 kS/s is
# 246.1 Hz, and an odd bin spreads the quantization error over many bins.
WORDS = 1024
SINE_BIN = 63
SKIP_WORDS = 8  # decimator fill and the loop's start
LEVEL_DBFS = -6.0
RESET_CYCLES = 4
SEED = 1


def noise_terms(run_dir, env):
    """Per-sample noise of the front end and both integrators from fe_noise at this corner."""
    folder = run_dir / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    job = subprocess.run([sys.executable, str(ROOT / "benches" / "fe_noise.py")], cwd=ROOT,
                         env=dict(env, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    (folder / "fe_noise.log").write_text(job.stdout + job.stderr)
    if job.returncode != 0:
        sys.exit(f"model_sndr: fe_noise failed, see {folder}/fe_noise.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_fe_noise_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    figures = ngspice.read_figures(job.stdout)
    needed = ("noise_af", "front_end_af", "int1_input_uv", "int1_ota_input_uv", "cunit_ff")
    missing = [name for name in needed if name not in figures]
    if missing:
        sys.exit(f"model_sndr: fe_noise printed no {', '.join(missing)}")
    return figures


def main():
    env = os.environ
    run_dir = Path(env.get("SIGNOFF_DIR", "."))
    temp = float(env["SIGNOFF_TEMP"])

    # NOISE OF THIS CORNER
    figures = noise_terms(run_dir, env)
    front_end_af = figures["front_end_af"]
    per_sample = 1 / noise.band_fraction() ** 0.5
    unit = figures["cunit_ff"] * 1e-15

    # BLOCK RUNS
    try:
        parameters, report, seconds = model_blocks.extract(run_dir, env)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"model_sndr: {error}")
    # The front end's in-band noise at its worst pixel, as a white sample at
    # its output; integrator 1's kT/C and OTA at its input, and integrator
    # 2's kT/C from its capacitors.
    parameters = dataclasses.replace(
        parameters,
        fe_noise=front_end_af * 1e-3 * per_sample * abs(parameters.fe_gain),
        int1_noise=(figures["int1_input_uv"] ** 2 + figures["int1_ota_input_uv"] ** 2) ** 0.5 * 1e-6,
        int2_noise=noise.integrator_ktc_voltage_rms(design.CS2_UNITS * unit, design.CD2_UNITS * unit, temp))
    for name, value in dataclasses.asdict(parameters).items():
        print(f"{name} = {value:.6g}")
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    print(f"front_end_noise_af = {front_end_af:.3f}")
    for name, value in seconds.items():
        print(f"cpu_{name}_s = {value:.1f}")

    # SINE THROUGH THE MODEL AND THE DECIMATOR
    middle = (design.CPIX_ZERO + design.CPIX_FULL) / 2
    amplitude = design.FULL_SCALE / 2 * 10 ** (LEVEL_DBFS / 20)
    cycles = RESET_CYCLES + (SKIP_WORDS + WORDS + 1) * model.RATIO
    program = model.compile_model(run_dir / "model")
    bits, output = model.run(program, run_dir / "model", parameters, cycles, RESET_CYCLES,
                             ("sine", middle, amplitude, model.RATIO * WORDS / SINE_BIN), seed=SEED)
    if output.size < SKIP_WORDS + WORDS:
        sys.exit(f"model_sndr: the model gave {output.size} words, {SKIP_WORDS + WORDS} needed")
    print(f"sndr_db = {words.sndr_db(output[SKIP_WORDS:SKIP_WORDS + WORDS], SINE_BIN):.2f}")

    # The same record as a bitstream in a flat 2 kHz band. The decimator's
    # droop towards 2 kHz takes about 2.5 dB off white noise in the words.
    start = RESET_CYCLES + SKIP_WORDS * model.RATIO
    stream = bits[start:start + WORDS * model.RATIO]
    band_bin = int(design.SIGNAL_BAND_HZ * stream.size / design.CLOCK_HZ)
    print(f"sndr_bitstream_db = {words.sndr_db(stream, SINE_BIN, band_bin, window='hann'):.2f}")


if __name__ == "__main__":
    main()
