import numpy as np
import pytest

from holvex import words

COUNT = 1024
SIGNAL_BIN = 63


def tone(amplitude, bin_number, phase=0.0):
    n = np.arange(COUNT)
    return amplitude * np.sin(2 * np.pi * bin_number * n / COUNT + phase)


# SNDR

def test_sndr_of_two_tones_is_their_amplitude_ratio():
    record = 5000 + tone(1000, SIGNAL_BIN) + tone(1, 200, 0.3)
    assert words.sndr_db(record, SIGNAL_BIN) == pytest.approx(60.0, abs=0.01)


def test_sndr_counts_power_not_amplitude():
    record = tone(1000, SIGNAL_BIN) + tone(1, 200) + tone(1, 301)
    assert words.sndr_db(record, SIGNAL_BIN) == pytest.approx(60.0 - 3.0103, abs=0.01)


def test_sndr_of_white_noise_is_near_its_rms():
    noise = np.random.default_rng(7).normal(0, 1, COUNT)
    noise = (noise - noise.mean()) / noise.std()
    # White noise of exactly 1 rms against a sine of 1000 / sqrt(2) rms; the
    # signal and Nyquist bins keep about 0.3% of the noise.
    assert words.sndr_db(tone(1000, SIGNAL_BIN) + noise, SIGNAL_BIN) == pytest.approx(56.99, abs=0.1)


def test_sndr_with_a_hann_window_keeps_the_tone_ratio():
    record = tone(1000, SIGNAL_BIN) + tone(1, 200, 0.3)
    assert words.sndr_db(record, SIGNAL_BIN, window="hann") == pytest.approx(60.0, abs=0.01)


def test_hann_window_keeps_out_what_lies_far_above_the_band():
    # A tone between bins near Nyquist leaks into the band through the
    # rectangular window's sidelobes but not through the Hann window's.
    n = np.arange(COUNT)
    record = tone(1, SIGNAL_BIN) + 1000 * np.sin(2 * np.pi * 400.5 * n / COUNT) + tone(1e-3, 20)
    assert words.sndr_db(record, SIGNAL_BIN, band_bin=100, window="hann") == pytest.approx(60.0, abs=0.5)
    assert words.sndr_db(record, SIGNAL_BIN, band_bin=100) < 40


def test_sndr_sign_follows_which_tone_is_the_signal():
    record = tone(1, SIGNAL_BIN) + tone(1000, 200)
    assert words.sndr_db(record, SIGNAL_BIN) == pytest.approx(-60.0, abs=0.01)


def test_sndr_leaves_out_noise_above_the_band():
    record = tone(1000, SIGNAL_BIN) + tone(1, 100) + tone(1000, 400)
    assert words.sndr_db(record, SIGNAL_BIN, band_bin=128) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("record, signal_bin", [
    ([], SIGNAL_BIN),
    (np.full(COUNT, np.nan), SIGNAL_BIN),
    (np.array(["1"] * COUNT), SIGNAL_BIN),
    (tone(1000, SIGNAL_BIN), COUNT // 2),
    (tone(1000, SIGNAL_BIN), 0),
    (tone(1000, SIGNAL_BIN), 63.5),
    (np.zeros(COUNT), SIGNAL_BIN),
])
def test_sndr_refuses_a_missing_or_garbled_record(record, signal_bin):
    with pytest.raises(ValueError):
        words.sndr_db(record, signal_bin)


@pytest.mark.parametrize("signal_bin, band_bin, window", [(1, None, "hann"), (SIGNAL_BIN, SIGNAL_BIN, "hann"),
                                                          (SIGNAL_BIN, COUNT // 2, None), (SIGNAL_BIN, None, "flat")])
def test_sndr_refuses_bins_or_a_window_that_do_not_fit(signal_bin, band_bin, window):
    with pytest.raises(ValueError):
        words.sndr_db(tone(1000, SIGNAL_BIN) + tone(1, 200), signal_bin, band_bin, window)


def test_sndr_refuses_a_record_without_noise():
    with pytest.raises(ValueError):
        words.sndr_db(tone(1000, SIGNAL_BIN), SIGNAL_BIN)


# STATIC LEVELS, INL AND CODE ERROR

def test_static_levels_average_each_point_after_its_skip():
    record = [9, 1, 1, 9, 3, 3]
    assert list(words.static_levels(record, 2, 3, 1)) == [1.0, 3.0]


def test_static_levels_refuse_a_short_record():
    with pytest.raises(ValueError):
        words.static_levels([1, 2, 3], 2, 2, 0)


def test_inl_of_a_known_bow():
    pixels = np.linspace(0, 1, 11)
    levels = 1000 * pixels + 4 * (pixels - 0.5) ** 2
    # Least-squares line through a parabola of depth 1: the worst residual is
    # at the ends, 2/3 of the bow's height over the span.
    expected = (4 * 0.25 - 4 * np.mean((pixels - 0.5) ** 2)) / 1000 * 100
    assert words.inl_pct(pixels, levels) == pytest.approx(expected, rel=1e-3)


def test_inl_of_pixels_in_farads():
    pixels = np.linspace(133.3e-15, 200e-15, 201)
    share = (pixels - pixels[0]) / (pixels[-1] - pixels[0])
    levels = 7e5 + 6.6e5 * share + 660 * (share - 0.5) ** 2
    assert words.inl_pct(pixels, levels) == pytest.approx(words.inl_pct(share, levels), rel=1e-9)
    assert words.inl_pct(pixels, levels) > 0.01


def test_inl_doubles_with_the_bow():
    pixels = np.linspace(0, 1, 11)
    single = words.inl_pct(pixels, 1000 * pixels + 4 * (pixels - 0.5) ** 2)
    double = words.inl_pct(pixels, 1000 * pixels + 8 * (pixels - 0.5) ** 2)
    assert double == pytest.approx(2 * single, rel=1e-3)


def test_code_error_of_a_straight_line_is_zero():
    pixels = np.linspace(133.3, 200.0, 21)
    assert words.code_error_lsb(pixels, 5 + 3 * pixels) == 0


def test_code_error_of_a_known_bump():
    pixels = np.linspace(0.0, 1.0, 1024)
    levels = pixels.copy()
    levels[500] += 3.0 / 1023
    assert words.code_error_lsb(pixels, levels) == 3
    levels[500] += 3.0 / 1023
    assert words.code_error_lsb(pixels, levels) == 6


def test_code_error_follows_a_falling_transfer_after_trim():
    pixels = np.linspace(0.0, 1.0, 1024)
    levels = -pixels
    levels[700] -= 2.0 / 1023
    assert words.code_error_lsb(pixels, levels) == 2


@pytest.mark.parametrize("pixels, levels", [
    ([], []),
    ([1, 2, 3], [1, 2]),
    ([1, 2, 3], [1, np.nan, 3]),
    ([1, 2, 1], [1, 2, 3]),
    ([1, 2, 3], [4, 5, 4]),
])
def test_code_error_refuses_a_missing_or_garbled_input(pixels, levels):
    with pytest.raises(ValueError):
        words.code_error_lsb(pixels, levels)
