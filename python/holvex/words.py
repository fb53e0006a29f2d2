import numpy as np

from holvex import fit


def _record(values, name, least=3):
    values = np.asarray(values)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"{name} must be one-dimensional with {least} values or more")
    if values.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be numeric, got dtype {values.dtype}")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinity")
    return values


def sndr_db(samples, signal_bin, band_bin=None, window=None):
    """SNDR in dB of a coherently sampled sine in bin signal_bin.

    Every other bin from 1 to band_bin (default: the last below Nyquist) is
    noise and distortion; DC is left out. The sine must complete a whole
    number of cycles in the record. With no window every bin is exact. A
    bitstream needs window="hann", because the rectangular window's sidelobes
    carry its shaped noise from high frequencies into the band; the sine then
    takes the bins either side of its own, and bin 1, which holds the DC's
    spread, is left out too.
    """
    samples = _record(samples, "samples", least=8)
    count = samples.size
    last = count // 2 - 1
    band_bin = last if band_bin is None else band_bin
    if int(signal_bin) != signal_bin or int(band_bin) != band_bin:
        raise ValueError("bins must be integers")
    signal_bin, band_bin = int(signal_bin), int(band_bin)
    if window is None:
        weights, spread, first = np.ones(count), 0, 1
    elif window == "hann":
        weights, spread, first = np.hanning(count + 1)[:-1], 1, 2
    else:
        raise ValueError(f"unknown window {window!r}")
    if not first + spread <= signal_bin <= band_bin - spread or band_bin > last:
        raise ValueError(f"signal bin {signal_bin} and band bin {band_bin} must lie in {first} to {last}, "
                         f"with {spread} bin on each side of the signal")

    power = np.abs(np.fft.rfft((samples - samples.mean()) * weights)) ** 2
    band = power[first:band_bin + 1]
    signal = power[signal_bin - spread:signal_bin + spread + 1].sum()
    rest = band.sum() - signal
    if signal == 0:
        raise ValueError("the record holds no signal in the signal bin")
    if rest <= 0:
        raise ValueError("the record holds no noise or distortion in band, so its SNDR is unbounded")
    return float(10 * np.log10(signal / rest))


def static_levels(words, points, hold_words, skip_words):
    """Mean word of each static point held for hold_words words, its first skip_words left out."""
    words = _record(words, "words", least=1)
    if not 0 <= skip_words < hold_words:
        raise ValueError(f"skip_words must lie in 0 to {hold_words - 1}")
    if words.size < points * hold_words:
        raise ValueError(f"{words.size} words hold fewer than {points} points of {hold_words}")
    blocks = words[:points * hold_words].reshape(points, hold_words)
    return blocks[:, skip_words:].mean(axis=1)


def inl_pct(pixels, levels):
    """INL against the best-fit line, in % of the fitted span over the pixels."""
    pixels = _record(pixels, "pixels")
    if pixels[-1] == pixels[0]:
        raise ValueError("the end pixels are equal")
    # Pixels in farads are too small beside the fit's constant column for a
    # least-squares solve, so they are taken as shares of their span.
    return fit.best_fit_inl_pct((pixels - pixels[0]) / (pixels[-1] - pixels[0]), _record(levels, "levels"))


def code_error_lsb(pixels, levels, bits=10):
    """Worst difference in LSB between the output code and the ideal code of each pixel.

    Offset and gain are trimmed at the two end points, as the system does, and
    both codes are rounded to bits over the span between them.
    """
    pixels = _record(pixels, "pixels")
    levels = _record(levels, "levels")
    if pixels.size != levels.size:
        raise ValueError(f"pixels has {pixels.size} values and levels {levels.size}")
    if int(bits) != bits or not 1 <= bits <= 24:
        raise ValueError(f"bits must be an integer from 1 to 24, got {bits!r}")
    if pixels[-1] == pixels[0] or levels[-1] == levels[0]:
        raise ValueError("the end points give a zero span")

    top = 2 ** int(bits) - 1
    ideal = np.round((pixels - pixels[0]) / (pixels[-1] - pixels[0]) * top)
    code = np.round((levels - levels[0]) / (levels[-1] - levels[0]) * top)
    return int(np.max(np.abs(code - ideal)))
