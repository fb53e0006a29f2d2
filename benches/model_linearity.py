"""Full linearity of the column over the pixel range, from the modulator model of one corner."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks  # noqa: E402
from holvex import design, model, words  # noqa: E402

# SWEEP
# 201 static pixels, a third of a femtofarad apart (about five 10-bit codes),
# each held for eight words of which the last four are averaged. The model
# runs without noise, so the figures are the transfer's own.
POINTS = 201
HOLD_WORDS = 8
SKIP_WORDS = 4
RESET_CYCLES = 4
BITS = 10


def main():
    env = os.environ
    run_dir = Path(env.get("SIGNOFF_DIR", "."))
    try:
        parameters, _, seconds = model_blocks.extract(run_dir, env)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"model_linearity: {error}")
    for name, value in seconds.items():
        print(f"cpu_{name}_s = {value:.1f}")

    pixels = np.linspace(design.CPIX_ZERO, design.CPIX_FULL, POINTS)
    hold = HOLD_WORDS * model.RATIO
    # Word k ends with bit 128k + 127, so the words of point p are 8p to 8p + 7
    # and the last four of them see only that point's bits.
    cycles = RESET_CYCLES + (POINTS * HOLD_WORDS + 1) * model.RATIO
    program = model.compile_model(run_dir / "model")
    _, output = model.run(program, run_dir / "model", parameters, cycles, RESET_CYCLES,
                          ("static", pixels, hold))
    levels = words.static_levels(output, POINTS, HOLD_WORDS, SKIP_WORDS)
    np.savetxt(run_dir / "transfer.txt", np.column_stack([pixels * 1e15, levels]), fmt="%.6f",
               header="pixel_ff mean_word")

    # THE READ'S FIVE GAPS
    densities = model.static_densities(parameters, design.READ_CAPACITANCES, model_blocks.READ_RESET_CYCLES,
                                       model_blocks.READ_SETTLE_CYCLES, run_dir / "static")
    for index, value in enumerate(densities):
        print(f"model_density_{index} = {value:.6f}")

    print(f"inl_pct = {words.inl_pct(pixels, levels):.4f}")
    print(f"code_error_lsb = {words.code_error_lsb(pixels, levels, BITS)}")
    print(f"gain_words_per_ff = {(levels[-1] - levels[0]) / ((pixels[-1] - pixels[0]) * 1e15):.2f}")
    print(f"zero_scale_word = {levels[0]:.1f}")
    print(f"full_scale_word = {levels[-1]:.1f}")


if __name__ == "__main__":
    main()
