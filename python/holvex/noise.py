import math
from numbers import Real

import numpy as np

from holvex import design

BOLTZMANN = 1.380649e-23  # J/K
ZERO_CELSIUS = 273.15  # K


def _kelvin(temp_c):
    kelvin = temp_c + ZERO_CELSIUS
    if not kelvin > 0:
        raise ValueError(f"temperature {temp_c} C is at or below absolute zero")
    return kelvin


def _positive(value, name):
    if not value > 0 or math.isinf(value):
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return value


def ktc_voltage_rms(capacitance_f, temp_c):
    """sqrt(kT/C) in V rms."""
    _positive(capacitance_f, "capacitance")
    return math.sqrt(BOLTZMANN * _kelvin(temp_c) / capacitance_f)


def ktc_charge_rms(capacitance_f, temp_c):
    """sqrt(kTC) in C rms."""
    _positive(capacitance_f, "capacitance")
    return math.sqrt(BOLTZMANN * _kelvin(temp_c) * capacitance_f)


def band_fraction(band_hz=design.SIGNAL_BAND_HZ, clock_hz=design.CLOCK_HZ):
    """Share of a white sampled noise power that falls in the signal band."""
    _positive(band_hz, "band")
    _positive(clock_hz, "clock frequency")
    fraction = band_hz / (clock_hz / 2)
    if fraction > 1:
        raise ValueError(f"band {band_hz} Hz is wider than the Nyquist band of {clock_hz} Hz")
    return fraction


def charge_to_af(charge_rms, vx_v=design.VX, band_hz=design.SIGNAL_BAND_HZ,
                 clock_hz=design.CLOCK_HZ):
    """In-band input-referred capacitance in aF for a white sampled charge noise."""
    _positive(vx_v, "Vx")
    if not charge_rms >= 0 or math.isinf(charge_rms):
        raise ValueError(f"charge noise must be a non-negative finite number, got {charge_rms!r}")
    return charge_rms * math.sqrt(band_fraction(band_hz, clock_hz)) / vx_v * 1e18


def ota_noise_af(output_noise_v_rms, capacitance_f, vx_v=design.VX,
                 band_hz=design.SIGNAL_BAND_HZ, clock_hz=design.CLOCK_HZ):
    """OTA term from a .noise run, in aF rms in band.

    output_noise_v_rms is the output noise integrated over the whole bandwidth
    that the next stage samples, so it is folded white into the Nyquist band.
    """
    if not output_noise_v_rms >= 0 or math.isinf(output_noise_v_rms):
        raise ValueError(f"output noise must be a non-negative finite number, got {output_noise_v_rms!r}")
    _positive(capacitance_f, "capacitance")
    return charge_to_af(output_noise_v_rms * capacitance_f, vx_v, band_hz, clock_hz)


def total_af(terms):
    """Root sum of squares of named noise terms in aF."""
    if not terms:
        raise ValueError("no noise terms given")
    total = 0.0
    for name, value in terms.items():
        if isinstance(value, bool) or not isinstance(value, Real):
            raise ValueError(f"noise term {name!r} is not a number: {value!r}")
        if not value >= 0 or math.isinf(value):
            raise ValueError(f"noise term {name!r} must be non-negative and finite, got {value!r}")
        total += value * value
    return math.sqrt(total)


def difference_variance(freq_hz, stored, output, delay_s):
    """Variance in V^2 of output(t) - stored(t - delay) for one noise generator.

    stored and output are the generator's densities in V/sqrt(Hz) at the two
    samples, both referred to the same output. The generator is taken as
    fully correlated between them with transfers of one sign, so the power
    density of the difference is S1 + S2 - 2 sqrt(S1 S2) cos(2 pi f delay).
    Each density power is linear in f between points, and the cosine is
    integrated in closed form over each interval, because above 1/delay it
    turns faster than a logarithmic sweep steps.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    stored = np.asarray(stored, dtype=float)
    output = np.asarray(output, dtype=float)
    if freq_hz.ndim != 1 or freq_hz.size < 2 or stored.shape != freq_hz.shape or output.shape != freq_hz.shape:
        raise ValueError("frequency and densities must be vectors of one length, with 2 points or more")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(stored)) and np.all(np.isfinite(output))):
        raise ValueError("frequency or density holds NaN or infinity")
    if freq_hz[0] < 0 or np.any(np.diff(freq_hz) <= 0):
        raise ValueError("frequency must be non-negative and strictly increasing")
    if np.any(stored < 0) or np.any(output < 0):
        raise ValueError("noise density must not be negative")
    if not delay_s >= 0 or math.isinf(delay_s):
        raise ValueError(f"delay must be a non-negative finite number, got {delay_s!r}")

    low, high = freq_hz[:-1], freq_hz[1:]
    width = high - low
    own = stored ** 2 + output ** 2
    power = float(np.sum((own[1:] + own[:-1]) / 2 * width))

    cross = 2 * stored * output
    if delay_s == 0:
        return power - float(np.sum((cross[1:] + cross[:-1]) / 2 * width))
    k = 2 * np.pi * delay_s
    slope = (cross[1:] - cross[:-1]) / width
    # cos(k b) - cos(k a) as a product, to keep its small values exact
    cosine_step = -2 * np.sin(k * (high + low) / 2) * np.sin(k * width / 2)
    correlated = (cross[1:] * np.sin(k * high) - cross[:-1] * np.sin(k * low)) / k + slope * cosine_step / k ** 2
    return power - float(np.sum(correlated))


def integrator_ktc_voltage_rms(sampling_f, dac_f, temp_c):
    """Differential input-referred kT/C of a bottom-plate integrator, in V rms.

    Each side's sampling and DAC capacitors take kT/C in both phases, so the
    differential input sees 4 kT (1 + Cd/Cs) / Cs.
    """
    _positive(sampling_f, "sampling capacitance")
    if not dac_f >= 0 or math.isinf(dac_f):
        raise ValueError(f"DAC capacitance must be a non-negative finite number, got {dac_f!r}")
    return ktc_voltage_rms(sampling_f / (4 * (1 + dac_f / sampling_f)), temp_c)


def cm_imbalance_charge_rms(node_a_f, node_b_f, refresh_f, temp_c):
    """Differential charge in C rms from the random common-mode step of the summing nodes.

    The CMFB refresh leaves a new common-mode step of about sqrt(kT/C) of its
    refresh capacitors every cycle, and the two nodes turn it into charge in
    proportion to their difference in capacitance.
    """
    _positive(node_a_f, "node A capacitance")
    _positive(node_b_f, "node B capacitance")
    return abs(node_a_f - node_b_f) * ktc_voltage_rms(refresh_f, temp_c)


def chopped_sample_variance(freq_hz, density, clock_hz=design.CLOCK_HZ):
    """Variance in V^2 of the white sample that a chopped, sampled noise leaves in band.

    The noise is sampled once a clock period and its sign flips every
    period, which moves the sampled spectrum by half the clock. What lands in
    band is then what aliases onto fs/2, 2 B sum_k S((k + 1/2) fs) for a band
    B, so the white sample of the same in-band power has a variance of
    fs sum_k S((k + 1/2) fs). density is in V/sqrt(Hz); its power is linear in
    f between points and zero above the sweep.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq_hz.ndim != 1 or freq_hz.size < 2 or density.shape != freq_hz.shape:
        raise ValueError("frequency and density must be vectors of one length, with 2 points or more")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(density))):
        raise ValueError("frequency or density holds NaN or infinity")
    if freq_hz[0] < 0 or np.any(np.diff(freq_hz) <= 0):
        raise ValueError("frequency must be non-negative and strictly increasing")
    if np.any(density < 0):
        raise ValueError("noise density must not be negative")
    _positive(clock_hz, "clock frequency")
    if not freq_hz[0] <= clock_hz / 2 < freq_hz[-1]:
        raise ValueError(f"the sweep from {freq_hz[0]:.3g} to {freq_hz[-1]:.3g} Hz does not hold half the clock")

    odd_halves = (np.arange(int((freq_hz[-1] - clock_hz / 2) // clock_hz) + 1) + 0.5) * clock_hz
    return float(clock_hz * np.sum(np.interp(odd_halves, freq_hz, density ** 2)))


def worst(values):
    """Key and value of the largest of named figures, such as one noise term at each pixel."""
    if not values:
        raise ValueError("no figures to pick the worst from")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"figure {name!r} is not a finite number: {value!r}")
    name = max(values, key=lambda key: values[key])
    return name, values[name]
