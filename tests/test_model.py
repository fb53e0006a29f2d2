import numpy as np
import pytest

from holvex import design, model, modulator
from holvex.density import windowed_density

# FRONT END

def test_front_end_fit_recovers_gain_zero_and_bow():
    pixels = np.array([133.3, 166.7, 200.0]) * 1e-15
    outputs = 4.7e-3 * (pixels * 1e15 - 164.0) - 2e-6 * (pixels * 1e15 - 166.65) ** 2
    fitted = model.fit_front_end(pixels, outputs)
    assert fitted["fe_gain"] == pytest.approx(4.7e-3, rel=1e-9)
    assert fitted["fe_bow"] == pytest.approx(-2e-6, rel=1e-6)
    assert fitted["fe_mid_ff"] == pytest.approx(166.65)
    assert fitted["fe_zero_ff"] == pytest.approx(164.0, abs=1e-6)


def test_front_end_fit_keeps_a_falling_gain():
    pixels = np.array([133.3, 166.7, 200.0]) * 1e-15
    fitted = model.fit_front_end(pixels, -4.7e-3 * (pixels * 1e15 - 170.0))
    assert fitted["fe_gain"] == pytest.approx(-4.7e-3)
    assert fitted["fe_zero_ff"] == pytest.approx(170.0)


@pytest.mark.parametrize("pixels, outputs", [
    ([133e-15, 200e-15], [-0.1, 0.1]),
    ([133e-15, 166e-15, 200e-15], [-0.1, np.nan, 0.1]),
    ([133e-15, 166e-15, 200e-15], [0.1, 0.1, 0.1]),
])
def test_front_end_fit_refuses_a_short_or_garbled_sweep(pixels, outputs):
    with pytest.raises(ValueError):
        model.fit_front_end(pixels, outputs)


# INTEGRATORS

TRUE = {"int1_pole": 0.9992, "int1_input": 0.35, "int1_dac": -0.175, "int1_offset": 4e-5, "int1_chop": 3e-4,
        "int2_pole": 0.995, "int2_input": 0.296, "int2_dac": -0.105, "int2_offset": -6e-4, "int2_settled": 0.97}


def integrator_record(coefficients, cycles=35, release=3):
    bits = np.array([-1] * release + [(1, -1, 1, -1, -1, 1, -1, 1)[k % 8] for k in range(cycles - release)])
    inputs = np.array([0.1] * release + [0.1 * (1, -1, -1, -1, -1, 1, 1, 1)[k % 8] for k in range(cycles - release)])
    v1_p2 = np.zeros(cycles)
    v2_p2 = np.zeros(cycles)
    v2_p1 = np.zeros(cycles)
    c = coefficients
    for n in range(release, cycles):
        chop = (-1.0) ** (n - release)
        v1_p2[n] = (c["int1_pole"] * v1_p2[n - 1] + c["int1_input"] * inputs[n - 1] + c["int1_dac"] * bits[n]
                    + c["int1_offset"] + c["int1_chop"] * chop)
        v2_p2[n] = (c["int2_pole"] * v2_p2[n - 1] + c["int2_input"] * v1_p2[n - 1] + c["int2_dac"] * bits[n]
                    + c["int2_offset"])
        v2_p1[n] = v2_p2[n - 1] + c["int2_settled"] * (v2_p2[n] - v2_p2[n - 1])
    return model.IntegratorRecord(bits=bits, inputs=inputs, v1_p1=v1_p2.copy(), v1_p2=v1_p2, v2_p1=v2_p1,
                                  v2_p2=v2_p2, release=release, first=release + 2)


def test_integrator_fit_recovers_every_coefficient():
    fitted, report = model.fit_integrators(integrator_record(TRUE))
    for name, value in TRUE.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name
    assert report["int1_residual"] < 1e-12


def test_integrator_fit_keeps_a_swapped_dac_sign():
    swapped = dict(TRUE, int2_dac=+0.105)
    fitted, _ = model.fit_integrators(integrator_record(swapped))
    assert fitted["int2_dac"] == pytest.approx(0.105, rel=1e-6)


def test_integrator_fit_refuses_a_record_that_the_equation_misses():
    record = integrator_record(TRUE)
    v2 = record.v2_p2.copy()
    v2[20] += 0.01
    with pytest.raises(ValueError, match="integrator 2"):
        model.fit_integrators(model.IntegratorRecord(**{**record.__dict__, "v2_p2": v2}))


def test_integrator_fit_refuses_bits_that_never_change():
    record = integrator_record(TRUE)
    with pytest.raises(ValueError):
        model.fit_integrators(model.IntegratorRecord(**{**record.__dict__, "bits": np.ones(record.bits.size)}))


def test_integrator_fit_refuses_a_garbled_record():
    record = integrator_record(TRUE)
    v1 = record.v1_p2.copy()
    v1[10] = np.nan
    with pytest.raises(ValueError):
        model.fit_integrators(model.IntegratorRecord(**{**record.__dict__, "v1_p2": v1}))
    with pytest.raises(ValueError):
        model.fit_integrators(model.IntegratorRecord(**{**record.__dict__, "inputs": record.inputs[:-1]}))


# COMPARATOR

def staircase(offset, hysteresis, polarity=1, step=0.1e-3, span=2e-3):
    """Decisions of an ideal comparator, as the model decides, on a rising and falling staircase."""
    up = np.arange(-span, span + step / 2, step)
    levels = np.concatenate([up, up[::-1]])
    bit, decisions = -polarity, []
    for level in levels:
        bit = 1 if polarity * (level - offset) + hysteresis * bit > 0 else -1
        decisions.append(1 if bit > 0 else 0)
    return levels, np.array(decisions)


def test_comparator_thresholds_of_a_known_staircase():
    offset, hysteresis, polarity = model.comparator_thresholds(*staircase(0.33e-3, 0.2e-3))
    assert offset == pytest.approx(0.35e-3, abs=0.051e-3)
    assert hysteresis == pytest.approx(0.2e-3, abs=0.051e-3)
    assert polarity == 1


def test_comparator_thresholds_of_an_inverted_comparator():
    offset, hysteresis, polarity = model.comparator_thresholds(*staircase(-0.5e-3, 0.0, polarity=-1))
    assert offset == pytest.approx(-0.5e-3, abs=0.051e-3)
    assert polarity == -1


def test_comparator_thresholds_refuse_a_comparator_that_never_trips():
    levels, _ = staircase(0.0, 0.0)
    with pytest.raises(ValueError):
        model.comparator_thresholds(levels, np.ones(levels.size))


# THE SYSTEMVERILOG MODEL

def ideal_parameters(u):
    """Design loop with a front end that gives input u at a 100 fF pixel."""
    a1, c2, b2 = design.LOOP_A1, design.LOOP_C2, design.LOOP_B2
    return model.Parameters(
        fe_gain=u / 100.0, fe_zero_ff=0.0, fe_bow=0.0, fe_mid_ff=100.0,
        int1_pole=1.0, int1_input=a1, int1_dac=-a1, int1_offset=0.0, int1_chop=0.0,
        int2_pole=1.0, int2_input=c2, int2_dac=-b2, int2_offset=0.0, int2_settled=1.0,
        comparator_offset=0.0, comparator_hysteresis=0.0, comparator_polarity=1.0)


@pytest.mark.parametrize("u", [-0.4, 0.1, 0.6])
def test_systemverilog_model_matches_the_difference_equation(u, tmp_path):
    settle = 20
    (density,) = model.static_densities(ideal_parameters(u), [100e-15], 4, settle, tmp_path)
    reference = modulator.run_loop(u, settle + design.WINDOW_LENGTH)
    assert density == pytest.approx(windowed_density(reference.bits, settle), abs=0.003)
    assert density == pytest.approx((1 + u) / 2, abs=0.003)


def test_model_runs_from_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (density,) = model.static_densities(ideal_parameters(0.1), [100e-15], 4, 20, "relative")
    assert density == pytest.approx(0.55, abs=0.003)


def test_parameters_refuse_a_missing_value():
    with pytest.raises(ValueError):
        model.Parameters(**{**ideal_parameters(0.1).__dict__, "int1_dac": float("nan")}).plusargs()
