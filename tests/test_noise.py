import math

import numpy as np
import pytest

from holvex import noise

ROOM_C = 26.85  # 300 K


def test_ktc_voltage_at_300_kelvin():
    assert noise.ktc_voltage_rms(1e-12, ROOM_C) == pytest.approx(64.4e-6, abs=0.05e-6)


def test_ktc_charge_at_300_kelvin():
    assert noise.ktc_charge_rms(1e-12, ROOM_C) == pytest.approx(64.4e-18, abs=0.05e-18)
    assert noise.ktc_charge_rms(4e-12, ROOM_C) == pytest.approx(2 * noise.ktc_charge_rms(1e-12, ROOM_C), rel=1e-6, abs=0)


def test_band_fraction():
    assert noise.band_fraction() == pytest.approx(1 / 128, rel=1e-6, abs=0)
    assert noise.band_fraction(4e3, 512e3) == pytest.approx(1 / 64, rel=1e-6, abs=0)


def test_ota_noise_term():
    # 1 mV rms on 300 fF is 0.3 fC, 1/sqrt(128) of it in band, over 1.4 V
    assert noise.ota_noise_af(1e-3, 300e-15) == pytest.approx(18.94, abs=0.01)
    assert noise.ota_noise_af(0.0, 300e-15) == 0.0


def test_total_root_sum_square():
    assert noise.total_af({"a": 3.0, "b": 4.0}) == pytest.approx(5.0, rel=1e-6, abs=0)
    assert noise.total_af({"b": 4.0, "a": 3.0}) == pytest.approx(5.0, rel=1e-6, abs=0)
    budget = {"ktc": 8.0, "ota": 3.5, "integrator": 2.5, "flicker": 2.0}
    assert noise.total_af(budget) == pytest.approx(9.3, abs=0.01)
    assert noise.total_af({"only": np.float32(2.5)}) == pytest.approx(2.5, rel=1e-6, abs=0)


@pytest.mark.parametrize("call", [
    lambda: noise.ktc_voltage_rms(0.0, 27),
    lambda: noise.ktc_voltage_rms(-1e-12, 27),
    lambda: noise.ktc_voltage_rms(float("nan"), 27),
    lambda: noise.ktc_charge_rms(1e-12, -300),
    lambda: noise.ktc_charge_rms(1e-12, float("nan")),
    lambda: noise.charge_to_af(1e-17, vx_v=0.0),
    lambda: noise.charge_to_af(1e-17, band_hz=300e3),
    lambda: noise.ota_noise_af(-1e-3, 300e-15),
    lambda: noise.ota_noise_af(float("nan"), 300e-15),
    lambda: noise.ota_noise_af(1e-3, float("inf")),
])
def test_rejects_bad_numbers(call):
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize("terms, message", [
    ({}, "no noise terms"),
    ({"a": 3.0, "b": -1.0}, "'b' must be non-negative"),
    ({"a": float("nan")}, "'a' must be non-negative"),
    ({"a": "3.0"}, "'a' is not a number"),
    ({"a": None}, "'a' is not a number"),
])
def test_total_rejects_bad_terms(terms, message):
    with pytest.raises(ValueError, match=message):
        noise.total_af(terms)


# READ OF A STORED AND AN OUTPUT SAMPLE

DELAY = 1 / 1024e3  # half a 512 kHz period


def test_difference_of_equal_white_densities():
    # 2 S (F - sin(k F) / k) with k = 2 pi delay, for S up to F
    top = 3e6
    freq = np.linspace(0, top, 301)
    density = np.full(freq.size, 1e-8)
    k = 2 * math.pi * DELAY
    expected = 2 * 1e-16 * (top - math.sin(k * top) / k)

    assert noise.difference_variance(freq, density, density, DELAY) == pytest.approx(expected, rel=1e-9, abs=0)


def test_stored_sample_alone_counts_once():
    freq = np.linspace(0, 1e6, 11)
    density = np.full(freq.size, 1e-8)
    zero = np.zeros(freq.size)

    assert noise.difference_variance(freq, density, zero, DELAY) == pytest.approx(1e-16 * 1e6, rel=1e-6, abs=0)
    assert noise.difference_variance(freq, zero, density, DELAY) == pytest.approx(1e-16 * 1e6, rel=1e-6, abs=0)


def test_correlation_cancels_far_below_the_clock():
    # Up to 1 kHz the two samples are nearly one, so only (k f)^2 / 2 of
    # each is left: 2 S k^2 F^3 / 6. Adding the cross term instead would give 4 S F.
    top = 1e3
    freq = np.linspace(0, top, 1001)
    density = np.full(freq.size, 1e-8)
    k = 2 * math.pi * DELAY

    variance = noise.difference_variance(freq, density, density, DELAY)

    assert variance == pytest.approx(2 * 1e-16 * k ** 2 * top ** 3 / 6, rel=1e-3, abs=0)
    assert noise.difference_variance(freq, density, density, 0.0) == pytest.approx(0.0, abs=1e-30)


def test_unequal_densities_in_both_orders():
    # (a - b)^2 F at low frequency, whichever sample is the larger
    freq = np.linspace(0, 10.0, 11)
    small, large = np.full(11, 1e-8), np.full(11, 3e-8)
    expected = (2e-8) ** 2 * 10

    assert noise.difference_variance(freq, small, large, DELAY) == pytest.approx(expected, rel=1e-6, abs=0)
    assert noise.difference_variance(freq, large, small, DELAY) == pytest.approx(expected, rel=1e-6, abs=0)


def test_logarithmic_sweep_matches_fine_integration():
    # The closed form on 20 points a decade against a dense linear grid.
    freq = np.logspace(2, 8, 121)
    stored = 1e-8 * np.sqrt(1 + 1e4 / freq) / np.sqrt(1 + freq / 1e6)
    output = 1.3 * stored
    fine = np.linspace(100, 1e8, 4000001)
    own = np.interp(fine, freq, stored ** 2 + output ** 2)
    cross = np.interp(fine, freq, 2 * stored * output) * np.cos(2 * np.pi * fine * DELAY)

    expected = np.trapezoid(own - cross, fine)
    assert noise.difference_variance(freq, stored, output, DELAY) == pytest.approx(expected, rel=1e-3, abs=0)


@pytest.mark.parametrize("freq, stored, output, delay, message", [
    ([1, 2, 3], [1e-8] * 2, [1e-8] * 3, DELAY, "one length"),
    ([1], [1e-8], [1e-8], DELAY, "2 points"),
    ([1, 2, np.nan], [1e-8] * 3, [1e-8] * 3, DELAY, "NaN"),
    ([1, 2, 3], [1e-8] * 3, [1e-8, np.inf, 1e-8], DELAY, "NaN"),
    ([3, 2, 1], [1e-8] * 3, [1e-8] * 3, DELAY, "increasing"),
    ([1, 2, 3], [1e-8, -1e-8, 1e-8], [1e-8] * 3, DELAY, "negative"),
    ([1, 2, 3], [1e-8] * 3, [1e-8] * 3, -DELAY, "delay"),
    ([1, 2, 3], [1e-8] * 3, [1e-8] * 3, float("nan"), "delay"),
])
def test_difference_rejects(freq, stored, output, delay, message):
    with pytest.raises(ValueError, match=message):
        noise.difference_variance(freq, stored, output, delay)


# INTEGRATOR AND COMMON-MODE TERMS

def test_integrator_ktc():
    # 4 kT (1 + Cd/Cs) / Cs at 300 K for 500 fF and 100 fF
    expected = math.sqrt(4 * 1.380649e-23 * 300 * 1.2 / 500e-15)

    assert noise.integrator_ktc_voltage_rms(500e-15, 100e-15, ROOM_C) == pytest.approx(expected, rel=1e-6, abs=0)
    assert noise.integrator_ktc_voltage_rms(500e-15, 0.0, ROOM_C) == pytest.approx(2 * 64.4e-6 / math.sqrt(0.5),
                                                                                 rel=1e-3, abs=0)


def test_cm_imbalance_charge():
    # 10 fF of imbalance times sqrt(kT / 30 fF) at 300 K, 371.6 uV
    expected = 10e-15 * 371.6e-6

    assert noise.cm_imbalance_charge_rms(900e-15, 890e-15, 30e-15, ROOM_C) == pytest.approx(expected, rel=1e-3, abs=0)
    assert noise.cm_imbalance_charge_rms(890e-15, 900e-15, 30e-15, ROOM_C) == pytest.approx(expected, rel=1e-3, abs=0)
    assert noise.cm_imbalance_charge_rms(890e-15, 890e-15, 30e-15, ROOM_C) == 0.0


@pytest.mark.parametrize("call", [
    lambda: noise.integrator_ktc_voltage_rms(0.0, 100e-15, 27),
    lambda: noise.integrator_ktc_voltage_rms(500e-15, -1e-15, 27),
    lambda: noise.integrator_ktc_voltage_rms(500e-15, float("nan"), 27),
    lambda: noise.cm_imbalance_charge_rms(900e-15, 0.0, 30e-15, 27),
    lambda: noise.cm_imbalance_charge_rms(900e-15, 890e-15, float("nan"), 27),
])
def test_terms_reject_bad_numbers(call):
    with pytest.raises(ValueError):
        call()


# CHOPPED SAMPLE OF INTEGRATOR 1'S OTA

CLOCK = 512e3


def test_chopped_white_noise_keeps_its_variance():
    # Flat to 20 fs: 20 odd half-multiples, fs S0 20 = S0 F
    freq = np.linspace(0, 20 * CLOCK, 2001)
    density = np.full(freq.size, 1e-8)

    assert noise.chopped_sample_variance(freq, density, CLOCK) == pytest.approx(1e-16 * 20 * CLOCK, rel=1e-9, abs=0)


def test_chopping_removes_noise_below_half_the_clock():
    freq = np.linspace(0, 4 * CLOCK, 4001)
    density = np.where(freq < CLOCK / 4, 1e-7, 0.0)

    assert noise.chopped_sample_variance(freq, density, CLOCK) == 0.0


def test_chopped_flicker_noise():
    # K/f up to 4 fs leaves K (2 + 2/3 + 2/5 + 2/7) where the unchopped sample keeps K ln(4 fs)
    freq = np.logspace(0, np.log10(4 * CLOCK), 40001)
    density = np.sqrt(1e-12 / freq)
    expected = 1e-12 * (2 + 2 / 3 + 2 / 5 + 2 / 7)

    assert noise.chopped_sample_variance(freq, density, CLOCK) == pytest.approx(expected, rel=1e-3, abs=0)


def test_chopped_noise_rising_with_frequency():
    # S = a f up to 2 fs samples a (0.5 + 1.5) fs^2 = 2 a fs^2, its own integral
    freq = np.linspace(0, 2 * CLOCK, 201)
    density = np.sqrt(1e-22 * freq)

    assert noise.chopped_sample_variance(freq, density, CLOCK) == pytest.approx(2e-22 * CLOCK ** 2, rel=1e-9, abs=0)


@pytest.mark.parametrize("freq, density, message", [
    ([1, 2e6, 3e6], [1e-8] * 2, "one length"),
    ([1e6], [1e-8], "2 points"),
    ([1, 2e6, np.nan], [1e-8] * 3, "NaN"),
    ([1, 2e6, 3e6], [1e-8, np.inf, 1e-8], "NaN"),
    ([3e6, 2e6, 1], [1e-8] * 3, "increasing"),
    ([1, 2e6, 3e6], [1e-8, -1e-8, 1e-8], "negative"),
    ([1, 1e3, 1e5], [1e-8] * 3, "half the clock"),
    ([3e5, 1e6, 3e6], [1e-8] * 3, "half the clock"),
])
def test_chopped_rejects(freq, density, message):
    with pytest.raises(ValueError, match=message):
        noise.chopped_sample_variance(freq, density, CLOCK)


# WORST PIXEL

def test_worst_in_both_orders():
    assert noise.worst({"133ff": 11.2, "200ff": 12.4}) == ("200ff", 12.4)
    assert noise.worst({"200ff": 12.4, "133ff": 11.2}) == ("200ff", 12.4)
    assert noise.worst({"133ff": 12.4, "167ff": 11.0, "200ff": 11.2}) == ("133ff", 12.4)


@pytest.mark.parametrize("values", [{}, {"133ff": float("nan")}, {"133ff": "12.4"}, {"133ff": None},
                                    {"133ff": 11.0, "200ff": float("inf")}])
def test_worst_rejects(values):
    with pytest.raises(ValueError):
        noise.worst(values)
