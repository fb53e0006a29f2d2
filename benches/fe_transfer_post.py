"""Best-fit INL of the front end from the sweep that fe_transfer.sp prints."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from holvex import design, fit, ngspice  # noqa: E402

# The deck's measures print their own lines as well; only the sweep's are read.
log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
sweep = [line for line in log.splitlines() if re.match(r"(pixel|vout|cm_step_mv|out_cm|side_a|side_b)_\d+ =", line)]
figures = ngspice.read_figures("\n".join(sweep))
points = sorted(int(name.split("_")[1]) for name in figures if name.startswith("pixel_"))
if len(points) < 3 or points != list(range(len(points))):
    sys.exit(f"fe_transfer: expected a sweep of pixel values, found points {points}")

pixels = [figures[f"pixel_{k}"] for k in points]
outputs = [figures[f"vout_{k}"] for k in points]
steps = [figures[f"cm_step_mv_{k}"] for k in points]
common = [figures[f"out_cm_{k}"] for k in points]
side_a = [figures[f"side_a_{k}"] for k in points]
side_b = [figures[f"side_b_{k}"] for k in points]
print(f"inl_pct = {fit.best_fit_inl_pct(pixels, outputs):.5f}")
print(f"gain_mv_per_ff = {1e-12 * (outputs[-1] - outputs[0]) / (pixels[-1] - pixels[0]):.5f}")
print(f"cm_step_mv = {max(steps, key=abs):.4f}")
# How far the step moves with the pixel: the part that the nodes' imbalance
# turns into nonlinearity, where a constant step is only an offset.
print(f"cm_step_spread_mv = {max(steps) - min(steps):.4f}")

# P2 OUTPUT COMMON MODE
# Side B carries no signal, so its lift from vcm is the common-mode error; the
# common mode itself is read at the pixel value nearest the zero point.
nearest_zero = min(points, key=lambda k: abs(outputs[k]))
print(f"out_cm_p2_mv = {1000 * (common[nearest_zero] - design.VCM):.2f}")
print(f"side_b_lift_mv = {1000 * max((value - design.VCM for value in side_b), key=abs):.2f}")
print(f"side_a_max_v = {max(side_a):.4f}")

# ZERO POINT
slope, intercept = np.polyfit(pixels, outputs, 1)
print(f"zero_pixel_ff = {-intercept / slope * 1e15:.3f}")
