"""Whole-column read at five pixel gaps, one ngspice process for each gap."""

import fcntl
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from holvex import design, density, fit, ngspice, scaling  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import model_blocks  # noqa: E402

# TIMING
RESET_CYCLES = 4
SETTLE_CYCLES = 8
WINDOW_CYCLES = design.WINDOW_LENGTH
RAMP = 2e-6
SAMPLE_BEFORE_EDGE = 20e-9  # bs is stable across the rising edge of clk

# The gaps of all three corners share one slot for each core. A slot beyond
# the first three is taken only while fewer processes are runnable than
# there are cores, so the gaps fill the cores that the other benches leave
# and take them all once those are done. With fifteen gaps at once on eight
# cores each gap took twice its CPU time.
CORES = os.cpu_count() or 1
GAP_SLOTS = CORES
ALWAYS_SLOTS = min(3, CORES)
SLOT_POLL_S = 2


DECK = """* column read at {gap_um} um
.include {header}
.include {netlist}
.include {root}/build/xschem/integrator1.spice
.include {root}/build/xschem/integrator2.spice
.include {root}/spice/column.spice
.include {root}/benches/bench_sources.spice

* OPTIONS
* KLU and twice the default truncation-error window cut the read's CPU time
* by half. At trtol=60 the bit pattern broke into long runs of ones and zeros,
* so the window is kept at 14. The wider window can leave a common-mode step
* of tens of millivolts on the front end's summing nodes, which the
* differential read rejects; benches whose figure is a common mode or an
* operating point keep the default options. ngspice's own reltol of 1e-3
* lets integrator 1 run away at tt and ss_cold, so the column's 3e-4 stays.
.option klu trtol=14

* PARAMETERS
.param supply={vdd}
.param period={{1/{clock}}}
.param ramp={ramp}
.param tstart={{ramp + period}}
.param cycles={cycles}
.param gap={gap_um}
.param cpix={{{pixel_area} / gap}}

* SUPPLY, REFERENCES, CLOCK AND RESET
vsupply vdd 0 pwl(0 0 {{ramp}} {{supply}})
xsources vrefp vrefn vcmi vcm trim_gain trim_offset ibias clk rst bench_sources
+ supply={{supply}} ramp={{ramp}} period={{period}} reset_cycles={reset_cycles}

* PIXEL
* Parallel-plate model, 400 fF um over the gap, and 30 fF of line on the sense plate.
cpixel pix pixdrv {{cpix}}
cline pix 0 30f

* COLUMN
xcol vdd 0 clk rst vrefp vrefn vcmi vcm ibias trim_gain trim_offset pix pixdrv bs column

.save v(bs) v(clk) v(xcol.v1p) v(xcol.v1n) v(xcol.v2p) v(xcol.v2n)
.tran 100n {{tstart + cycles*period}} 0 100n

.control
run
wrdata read.txt v(bs) v(clk) v(xcol.v1p) v(xcol.v1n) v(xcol.v2p) v(xcol.v2n)
.endc
.end
"""

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def write_run(folder, gap_um, env):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    cycles = RESET_CYCLES + SETTLE_CYCLES + WINDOW_CYCLES
    (folder / "read.sp").write_text(DECK.format(
        gap_um=f"{gap_um:.6g}", header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
        root=ROOT, vdd=env["SIGNOFF_VDD"], clock=design.CLOCK_HZ, ramp=RAMP, cycles=cycles,
        pixel_area=design.PIXEL_CONSTANT, reset_cycles=RESET_CYCLES))


def read_bits(folder):
    time, v = ngspice.read_wrdata(folder / "read.txt", ["bs", "clk", "v1p", "v1n", "v2p", "v2n"])
    bs, v1p, v1n, v2p, v2n = v["bs"], v["v1p"], v["v1n"], v["v2p"], v["v2n"]
    supply = float(os.environ["SIGNOFF_VDD"])
    period = 1 / design.CLOCK_HZ
    tstart = RAMP + period
    cycles = RESET_CYCLES + SETTLE_CYCLES + WINDOW_CYCLES
    edges = tstart + period * np.arange(1, cycles + 1)
    bits = ngspice.sample_bits(time, bs, edges - SAMPLE_BEFORE_EDGE, supply / 2)
    # Swings are read where each phase has settled, just before each clock edge.
    settled_edges = edges[RESET_CYCLES + SETTLE_CYCLES:]
    instants = np.concatenate([settled_edges, settled_edges - period / 2]) - SAMPLE_BEFORE_EDGE
    index = np.searchsorted(time, instants)
    swing1 = np.abs(np.concatenate([v1p[index], v1n[index]]) - design.VCM).max()
    swing2 = np.abs(np.concatenate([v2p[index], v2n[index]]) - design.VCM).max()
    return bits, swing1, swing2


def runnable():
    """Runnable processes on the machine, this one excluded."""
    return int(Path("/proc/loadavg").read_text().split()[3].split("/")[0]) - 1


def slow_gap_waiting(slots):
    """True while a gap of a slow corner waits for a slot."""
    with open(slots / "slow_waiting", "w") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        return False


@contextmanager
def slot(slots, first):
    """Hold one of GAP_SLOTS lock files in the folder shared by the corners.

    A gap of a slow corner (first) takes about twice the time of the others,
    so while one waits the others leave the free slots to it.
    """
    slots.mkdir(parents=True, exist_ok=True)
    with open(slots / "slow_waiting", "w") as mark:
        if first:
            fcntl.flock(mark, fcntl.LOCK_SH)
        while True:
            if first or not slow_gap_waiting(slots):
                for index in range(GAP_SLOTS):
                    with open(slots / f"slot{index}", "w") as handle:
                        try:
                            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                        except BlockingIOError:
                            continue
                        if index >= ALWAYS_SLOTS and runnable() >= CORES:
                            break
                        fcntl.flock(mark, fcntl.LOCK_UN)
                        yield
                        return
            time.sleep(SLOT_POLL_S)


def simulate(folder):
    first = os.environ.get("SIGNOFF_PROCESS") == "ss"
    with slot(folder.resolve().parent.parent / "slots", first):
        job = subprocess.run(["ngspice", "-b", "read.sp", "-o", "read.log"], cwd=folder,
                             stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    return job.returncode


def main():
    env = os.environ
    run_dir = Path(env.get("SIGNOFF_DIR", "."))
    gaps = design.READ_GAPS_UM

    # The front end is drawn, so it must come from the netlist that signoff
    # extracted, never from its schematic in build/xschem.
    if ".subckt frontend " not in Path(env["SIGNOFF_NETLIST"]).read_text().lower():
        sys.exit("$SIGNOFF_NETLIST defines no frontend: list it in the bench's cells")

    # MODEL, ITS BLOCK RUNS BESIDE THE GAPS
    model_pool = ThreadPoolExecutor(max_workers=1)
    modelled = model_pool.submit(model_blocks.static_densities, run_dir / "model", env, design.READ_CAPACITANCES,
                                 RESET_CYCLES, SETTLE_CYCLES, workers=1)

    # RUNS
    folders = [run_dir / f"gap{index}" for index in range(len(gaps))]
    for folder, gap in zip(folders, gaps):
        write_run(folder, gap, env)
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        codes = list(pool.map(simulate, folders))
    failed = [str(folder) for folder, code in zip(folders, codes) if code != 0]
    if failed:
        sys.exit(f"ngspice failed in {', '.join(failed)}")

    # DENSITIES
    measured, swings1, swings2 = [], [], []
    for index, folder in enumerate(folders):
        bits, swing1, swing2 = read_bits(folder)
        measured.append(density.windowed_density(bits, RESET_CYCLES + SETTLE_CYCLES))
        swings1.append(swing1)
        swings2.append(swing2)
        print(f"density_{index} = {measured[-1]:.6f}")
    expected = scaling.expected_densities(settle=SETTLE_CYCLES)
    for index, value in enumerate(expected):
        print(f"expected_density_{index} = {value:.6f}")
    print(f"int1_swing_v = {max(swings1):.4f}")
    print(f"int2_swing_v = {max(swings2):.4f}")
    print(f"deviation_pct = {fit.deviation_pct(measured, expected):.4f}")
    print(f"error_pct = {fit.endpoint_error_pct(design.READ_CAPACITANCES, measured):.4f}")

    # MODEL AGREEMENT
    # The model runs without noise, as the transistors do in a transient.
    model_densities = modelled.result()
    for index, value in enumerate(model_densities):
        print(f"model_density_{index} = {value:.6f}")
    print(f"model_agreement_pct = {fit.deviation_pct(model_densities, measured):.4f}")


if __name__ == "__main__":
    main()
