"""Block simulations that set the modulator model's parameters at one corner."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from holvex import design, model, ngspice  # noqa: E402

PERIOD = 1 / design.CLOCK_HZ
RAMP = 2e-6
TSTART = RAMP + PERIOD
BEFORE_EDGE = 30e-9  # phases end a few ns after the clock edge, so read just before it
WORKERS = 2

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# FRONT END
# Three pixel values give the gain, the zero point and the bow. Side A's swing
# settles within a few cycles of the reset, and the last two cycles are
# averaged because integrator 1's DAC pattern repeats every two.
FRONT_END_PIXELS = (design.CPIX_ZERO, (design.CPIX_ZERO + design.CPIX_FULL) / 2, design.CPIX_FULL)
FRONT_END_CYCLES = 12
FRONT_END_READS = 2

# INTEGRATORS
# Both patterns are balanced over eight cycles and keep the ideal loop's
# states within 0.14 V differential. Integrator 1 cannot drift whatever its
# coefficients, and integrator 2 drifts only as far as integrator 1's mean
# moves from zero. The input steps in p1 and the bit in p2, so each is steady
# while it is used.
BIT_PATTERN = (1, -1, 1, -1, -1, 1, -1, 1)
INPUT_PATTERN = (1, -1, -1, -1, -1, 1, 1, 1)
INPUT_STEP = 0.1  # V differential
# At ss_cold both integrators' outputs part during the reset (70 mV on
# integrator 1 after three cycles, 130 mV after eight), and integrator 1's
# offset from zero walks integrator 2 away by about 0.2 V a pattern. A short
# reset and two patterns keep integrator 2 within 0.45 V there.
INTEGRATOR_RESET_CYCLES = 3
INTEGRATOR_CYCLES = INTEGRATOR_RESET_CYCLES + 2 * len(BIT_PATTERN)
FIT_SKIP = 2  # cycles after the reset left out of the fit

# The column read's timing, for the model's densities at its five gaps
# outside the read; the read passes its own.
READ_RESET_CYCLES = 4
READ_SETTLE_CYCLES = 8

# COMPARATOR
# A staircase of 0.1 mV steps up and back down over +-2 mV, one decision a step.
COMPARATOR_STEP = 0.1e-3
COMPARATOR_SPAN = 2e-3
COMPARATOR_HOLD = 300e-15  # integrator 2's output

INCLUDES = """.include {header}
.include {netlist}
.include {root}/build/xschem/integrator1.spice
.include {root}/build/xschem/integrator2.spice
.include {root}/benches/bench_sources.spice"""

SOURCES = """* SUPPLY, REFERENCES, CLOCK AND RESET
.param supply={vdd}
vsupply vdd 0 pwl(0 0 {ramp} {{supply}})
xsources vrefp vrefn vcmi vcm trim_gain trim_offset ibias clk rst bench_sources
+ supply={{supply}} ramp={ramp} period={period} reset_cycles={reset_cycles}
xbias vdd 0 ibias ib1 ib2 ib3 bias
xclock vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen
xrst1 rst 0 0 vdd vdd rstib sky130_fd_sc_hd__inv_1
xrst2 rstib 0 0 vdd vdd rsti sky130_fd_sc_hd__inv_1"""

FRONT_END_DECK = """* model parameters: front end at {cpix_ff:.3f} fF
{includes}

* OPTIONS
* The same tight Newton tolerance and wide truncation window as fe_transfer.
.option klu reltol=2e-5 trtol=200

{sources}

* ZERO-INPUT BIT PATTERN FOR INTEGRATOR 1
vbit_src y_b 0 pulse(0 {{supply}} {bit_edge} 2n 2n {bit_width} {bit_period})
rbit y_b y 100
vbitb_src yb_b 0 pulse({{supply}} 0 {bit_edge} 2n 2n {bit_width} {bit_period})
rbitb yb_b yb 100

* PIXEL
cpixel pix pixdrv {cpix:.6g}
cline pix 0 30f

* FRONT END LOADED BY INTEGRATOR 1, INTEGRATOR 1 HELD IN RESET
xfe vdd 0 ib1 pix vrefn trim_gain trim_offset vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db
+ pixdrv fep fen frontend
xint1 vdd 0 ib2 fep fen vrefp vrefn vcm vcmi y yb vdd 0 p1 p1b p1d p1db p2 p2b p2d p2db
+ v1p v1n integrator1
cw1 fep 0 15f
cw2 fen 0 15f
rdummy ib3 vdd 1g

.save v(fep) v(fen)
.tran 100n {stop} 0 100n
.control
run
wrdata front_end.txt v(fep) v(fen)
.endc
.end
"""

INTEGRATOR_DECK = """* model parameters: both integrators with a forced bit and a stepped input
{includes}

* OPTIONS
* The column read's truncation window with a tight Newton tolerance. With
* fe_transfer's wide window of 200 a few cycles of integrator 2 came out
* 10 mV off their neighbours, where this window leaves microvolts.
.option klu reltol=2e-5 trtol=14

{sources}

* INPUT, SIDE A STEPPED AROUND VCM AS THE FRONT END'S OUTPUT IS
vin_p fep_b 0 pwl(0 0 {ramp} {vcm})
rin_p fep_b fep 100
vin_n fen_b 0 pwl({input_points})
rin_n fen_b fen 100

* FORCED BIT
vbit_src y_b 0 pwl({bit_points})
rbit y_b y 100
vbitb_src yb_b 0 pwl({bitb_points})
rbitb yb_b yb 100

* INTEGRATORS, WITH THE COMPARATOR AS LOAD
xint1 vdd 0 ib2 fep fen vrefp vrefn vcm vcmi y yb rsti rstib p1 p1b p1d p1db p2 p2b p2d p2db
+ v1p v1n integrator1
xint2 vdd 0 ib3 v1p v1n vrefp vrefn vcm vcmi y yb rsti rstib p1 p1b p1d p1db p2 p2b p2d p2db
+ v2p v2n integrator2
xcomp vdd 0 v2p v2n p2 q qb comparator
cw1 fep 0 15f
cw2 fen 0 15f
cw3 v1p 0 10f
cw4 v1n 0 10f
cw5 v2p 0 10f
cw6 v2n 0 10f
cw7 y 0 5f
cw8 yb 0 5f
rdummy ib1 vdd 1g

.save v(fep) v(fen) v(v1p) v(v1n) v(v2p) v(v2n) v(y)
.tran 100n {stop} 0 100n
.control
run
wrdata integrators.txt v(fep) v(fen) v(v1p) v(v1n) v(v2p) v(v2n) v(y)
.endc
.end
"""

COMPARATOR_DECK = """* model parameters: comparator offset and hysteresis
.include {header}
.include {netlist}

* OPTIONS
.option reltol=1e-5

* SOURCES
.param supply={vdd}
vsupply vdd 0 pwl(0 0 {ramp} {{supply}})
vclock clock_b 0 pulse(0 {{supply}} {tstart} 2n 2n {half} {period})
rclock clock_b clk 100
vinp inp_b 0 pwl({plus_points})
vinn inn_b 0 pwl({minus_points})
rinp inp_b inp 100
rinn inn_b inn 100
cinp inp 0 {hold}
cinn inn 0 {hold}

* COMPARATOR, LOADED AS IN THE COLUMN
xcomp vdd 0 inp inn clk q qb comparator
xbit qb 0 0 0 vdd vdd y sky130_fd_sc_hd__nor2_1
cq q 0 5f
cy y 0 5f

.save v(y) v(clk)
.tran 1n {stop} 0 2n
.control
run
wrdata comparator.txt v(y) v(clk)
.endc
.end
"""


def pwl(times, values):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in zip(times, values))


def stepped(levels, start, change_offset, edge=2e-9, initial=0.0):
    """PWL points for a level per cycle, each change placed change_offset into its cycle.

    The source ramps with the supply to its first level.
    """
    times = [0.0, RAMP]
    values = [initial, levels[0]]
    for cycle, (before, after) in enumerate(zip(levels[:-1], levels[1:]), start=1):
        moment = start + cycle * PERIOD + change_offset
        times += [moment, moment + edge]
        values += [before, after]
    return pwl(times, values)


def common(env, reset_cycles):
    return {
        "includes": INCLUDES.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT),
        "sources": SOURCES.format(vdd=env["SIGNOFF_VDD"], ramp=RAMP, period=PERIOD, reset_cycles=reset_cycles),
    }


def front_end_deck(env, cpix):
    edge = RAMP + 1.5 * PERIOD + 10e-9
    return FRONT_END_DECK.format(
        cpix=cpix, cpix_ff=cpix * 1e15, stop=TSTART + FRONT_END_CYCLES * PERIOD, bit_edge=edge,
        bit_width=PERIOD - 2e-9, bit_period=2 * PERIOD, **common(env, 3))


def integrator_levels():
    """Bit (+1 or -1) and input (V differential) of each cycle, reset cycles included.

    The bit of cycle n is decided in p2 of cycle n - 1 and used in p1 of n, and
    stays low through the reset. The input of cycle n is sampled in p2 of n.
    """
    cycles = INTEGRATOR_CYCLES
    bits = [-1] * INTEGRATOR_RESET_CYCLES
    # The first charge transfer takes the input of the last reset cycle, so it
    # is the pattern's last, as if the pattern had been running.
    inputs = [INPUT_STEP * INPUT_PATTERN[-1]] * INTEGRATOR_RESET_CYCLES
    for cycle in range(INTEGRATOR_RESET_CYCLES, cycles):
        index = (cycle - INTEGRATOR_RESET_CYCLES) % len(BIT_PATTERN)
        bits.append(BIT_PATTERN[index])
        inputs.append(INPUT_STEP * INPUT_PATTERN[index])
    return np.array(bits), np.array(inputs)


def integrator_deck(env):
    supply = float(env["SIGNOFF_VDD"])
    bits, inputs = integrator_levels()
    # The bit of cycle n changes in the middle of p2 of cycle n - 1, the input
    # of cycle n in the middle of p1 of cycle n.
    bit_high = [supply if bit > 0 else 0.0 for bit in bits]
    bit_low = [supply - level for level in bit_high]
    side_a = [design.VCM - level for level in inputs]
    return INTEGRATOR_DECK.format(
        stop=TSTART + INTEGRATOR_CYCLES * PERIOD, ramp=RAMP, vcm=design.VCM,
        input_points=stepped(side_a, TSTART, PERIOD / 4),
        bit_points=stepped(bit_high, TSTART - PERIOD, 0.75 * PERIOD),
        bitb_points=stepped(bit_low, TSTART - PERIOD, 0.75 * PERIOD),
        **common(env, INTEGRATOR_RESET_CYCLES))


def comparator_levels():
    steps = int(round(2 * COMPARATOR_SPAN / COMPARATOR_STEP))
    up = -COMPARATOR_SPAN + COMPARATOR_STEP * np.arange(steps + 1)
    return np.concatenate([up, up[::-1]])


def comparator_deck(env):
    levels = comparator_levels()
    start = 2 * RAMP
    # Each level settles in the reset half (clock low) before the decision.
    plus = [design.VCM + level / 2 for level in levels]
    minus = [design.VCM - level / 2 for level in levels]
    return COMPARATOR_DECK.format(
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], vdd=env["SIGNOFF_VDD"], ramp=RAMP,
        tstart=start, half=PERIOD / 2 - 2e-9, period=PERIOD, hold=COMPARATOR_HOLD,
        plus_points=stepped(plus, start - PERIOD, 0.75 * PERIOD, initial=design.VCM),
        minus_points=stepped(minus, start - PERIOD, 0.75 * PERIOD, initial=design.VCM),
        stop=start + len(levels) * PERIOD)


# RUNS

def simulate(folder, name, deck):
    """Run one deck in its own folder; returns its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.out", "w") as output:
        process = subprocess.Popen(["nice", "-n", "19", "ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"],
                                   cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / f"{name}.log").read_text(errors="replace")
    reason = ngspice.run_failure(log, process.returncode)
    if reason:
        raise RuntimeError(f"ngspice failed on {folder / name}.sp ({reason})")
    return usage.ru_utime + usage.ru_stime


def phase_ends(cycles, start=TSTART):
    """Instants just before the end of p1 and of p2 in each cycle."""
    cycle_starts = start + PERIOD * np.arange(cycles)
    return cycle_starts + PERIOD / 2 - BEFORE_EDGE, cycle_starts + PERIOD - BEFORE_EDGE


def read_front_end(folder):
    time, v = ngspice.read_wrdata(folder / "front_end.txt", ["fep", "fen"])
    _, p2_ends = phase_ends(FRONT_END_CYCLES)
    instants = p2_ends[-FRONT_END_READS:]
    return float(np.mean(np.interp(instants, time, v["fep"] - v["fen"])))


def read_integrators(folder):
    time, v = ngspice.read_wrdata(folder / "integrators.txt", ["fep", "fen", "v1p", "v1n", "v2p", "v2n", "y"])
    p1_ends, p2_ends = phase_ends(INTEGRATOR_CYCLES)
    bits, _ = integrator_levels()

    def at(instants, plus, minus):
        return np.interp(instants, time, v[plus] - v[minus])

    return model.IntegratorRecord(
        bits=bits, inputs=at(p2_ends, "fep", "fen"),
        v1_p1=at(p1_ends, "v1p", "v1n"), v1_p2=at(p2_ends, "v1p", "v1n"),
        v2_p1=at(p1_ends, "v2p", "v2n"), v2_p2=at(p2_ends, "v2p", "v2n"),
        release=INTEGRATOR_RESET_CYCLES, first=INTEGRATOR_RESET_CYCLES + FIT_SKIP)


def read_comparator(folder, supply):
    time, v = ngspice.read_wrdata(folder / "comparator.txt", ["y", "clk"])
    levels = comparator_levels()
    start = 2 * RAMP
    # The latch holds the decision through the reset half, so it is read
    # just before the next rising edge.
    instants = start + PERIOD * (np.arange(len(levels)) + 1) - BEFORE_EDGE
    decisions = np.interp(instants, time, v["y"]) > supply / 2
    return model.comparator_thresholds(levels, decisions)


def extract(run_dir, env, workers=WORKERS):
    """Model parameters of this corner, without noise, the fit's own figures and the CPU seconds of each block run."""
    run_dir = Path(run_dir)
    jobs = {f"front_end{index}": (front_end_deck(env, cpix), "front_end")
            for index, cpix in enumerate(FRONT_END_PIXELS)}
    jobs["integrators"] = (integrator_deck(env), "integrators")
    jobs["comparator"] = (comparator_deck(env), "comparator")

    def job(name):
        deck, deck_name = jobs[name]
        return simulate(run_dir / name, deck_name, deck)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        seconds = dict(zip(jobs, pool.map(job, jobs)))

    outputs = [read_front_end(run_dir / f"front_end{index}") for index in range(len(FRONT_END_PIXELS))]
    front_end = model.fit_front_end(FRONT_END_PIXELS, outputs)
    integrators, report = model.fit_integrators(read_integrators(run_dir / "integrators"))
    offset, hysteresis, polarity = read_comparator(run_dir / "comparator", float(env["SIGNOFF_VDD"]))
    parameters = model.Parameters(
        **front_end, **integrators, comparator_offset=offset, comparator_hysteresis=hysteresis,
        comparator_polarity=polarity)
    return parameters, report, seconds


def static_densities(run_dir, env, pixels, reset_cycles, settle_cycles, workers=WORKERS):
    """The model's windowed density at each static pixel, from this corner's block runs."""
    parameters, _, _ = extract(run_dir, env, workers)
    return model.static_densities(parameters, pixels, reset_cycles, settle_cycles, Path(run_dir) / "static")


def main():
    env = os.environ
    run_dir = Path(env.get("SIGNOFF_DIR", "."))
    try:
        parameters, report, seconds = extract(run_dir, env)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"model_blocks: {error}")
    for name, value in {**parameters.__dict__, **report}.items():
        print(f"{name} = {value:.6g}")
    for name, value in seconds.items():
        print(f"cpu_{name}_s = {value:.1f}")
    densities = model.static_densities(parameters, design.READ_CAPACITANCES, READ_RESET_CYCLES, READ_SETTLE_CYCLES,
                                       run_dir / "static")
    for index, value in enumerate(densities):
        print(f"model_density_{index} = {value:.6f}")


if __name__ == "__main__":
    main()
