import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import spectrum  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "spectrum")
COEFFICIENTS = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                0.01081174209837, 0.00077658482522, 0.00001388721735)

# A record of 2^14 points at the slow clock puts the 24 kHz band edge on bin 128 exactly.
N = 2 ** 14
FS = 3.072e6
BAND = 24e3
EDGE = 128
TONE_BIN = 100
TONE = 0.5


def tone(bin_number, amplitude, n=N, phase=0.3):
    k = np.arange(n)
    return amplitude * np.cos(2 * np.pi * bin_number * k / n + phase)


def lobe_share(offsets):
    """Share of a coherent tone's power in the bins at these offsets from its centre.

    The windowed spectrum of a coherent tone is the window's own DFT: n a0 at the centre and
    n a_m / 2 at m bins on either side, nothing beyond six bins.
    """
    weights = [COEFFICIENTS[abs(d)] ** 2 / (1 if d == 0 else 4) for d in range(-6, 7)]
    return sum(weights[d + 6] for d in offsets if abs(d) <= 6) / sum(weights)


def result(signal_power, noise_power):
    return spectrum.Measurement(signal_power, noise_power, 10 * math.log10(signal_power / noise_power))


# WINDOW
def test_window_is_the_periodic_seven_term_form():
    n = 1024
    window = spectrum.blackman_harris7(n)
    assert window[0] == pytest.approx(sum((-1) ** m * a for m, a in enumerate(COEFFICIENTS)), abs=1e-15)
    assert window[n // 2] == pytest.approx(sum(COEFFICIENTS), abs=1e-12)
    assert np.allclose(window[1:], window[:0:-1], atol=1e-15)

    # A symmetric window or a wrong sign would spread over other bins.
    transform = np.fft.fft(window)
    expected = np.zeros(n)
    expected[0] = n * COEFFICIENTS[0]
    for m in range(1, 7):
        expected[m] = expected[n - m] = n * (-1) ** m * COEFFICIENTS[m] / 2
    assert np.allclose(transform.real, expected, atol=1e-9)
    assert np.allclose(transform.imag, 0, atol=1e-9)


def test_main_lobe_bins():
    assert spectrum.MAIN_LOBE_BINS == 7


# POWER SPECTRUM
@pytest.mark.parametrize("amplitude", [1.0, 0.3])
def test_coherent_sine_sums_to_half_its_amplitude_squared(amplitude):
    power = spectrum.power_spectrum(tone(TONE_BIN, amplitude))
    lobe = power[TONE_BIN - 7:TONE_BIN + 8]
    assert np.sum(lobe) == pytest.approx(amplitude ** 2 / 2, rel=1e-12)
    assert np.sum(power[:TONE_BIN - 7]) + np.sum(power[TONE_BIN + 8:]) < 1e-20
    assert power[TONE_BIN] == pytest.approx(amplitude ** 2 / 2 * lobe_share([0]), rel=1e-12)


def test_constant_sums_to_its_square():
    power = spectrum.power_spectrum(np.full(N, 0.2))
    assert np.sum(power[:7]) == pytest.approx(0.04, rel=1e-12)
    assert np.sum(power[7:]) < 1e-20


def test_white_noise_sums_to_its_variance():
    # On 2^16 points the windowed sum scatters by about 1 %
    noise = np.random.default_rng(11).normal(0.0, 0.2, 2 ** 16)
    assert np.sum(spectrum.power_spectrum(noise)) == pytest.approx(0.04, rel=0.03)


# SNDR OF KNOWN TONES
def test_tone_with_spurs_of_known_power():
    spurs = {30: 2e-4, 61: 5e-5, 115: 1e-4}
    signal = tone(TONE_BIN, TONE) + sum(tone(b, a, phase=b) for b, a in spurs.items())
    noise = sum(a ** 2 / 2 for a in spurs.values())
    measured = spectrum.measure(signal, FS, BAND, TONE_BIN)
    assert measured.signal_power == pytest.approx(TONE ** 2 / 2, rel=1e-9)
    assert measured.noise_power == pytest.approx(noise, rel=1e-6)
    assert measured.sndr_db == pytest.approx(10 * math.log10(TONE ** 2 / 2 / noise), abs=1e-5)


def test_tone_with_white_noise():
    # 2^18 points put 2026 noise bins in the band, where the noise power scatters by about 4.4 %
    n = 2 ** 18
    tone_bin = 16 * TONE_BIN
    sigma = 1e-3
    signal = tone(tone_bin, TONE, n=n) + np.random.default_rng(3).normal(0.0, sigma, n)
    noise_bins = 16 * EDGE - spectrum.MAIN_LOBE_BINS - 15
    noise = sigma ** 2 * noise_bins / (n / 2)
    measured = spectrum.measure(signal, FS, BAND, tone_bin)
    assert measured.signal_power == pytest.approx(TONE ** 2 / 2, rel=1e-3)
    assert measured.noise_power == pytest.approx(noise, rel=0.15)
    assert measured.sndr_db == pytest.approx(10 * math.log10(TONE ** 2 / 2 / noise), abs=0.65)


def test_dithered_bitstream():
    # A comparator with uniform dither over the full scale gives the sine plus white noise of
    # variance 1 - A^2/2. On 2^18 points the SNDR scatters by about 0.2 dB.
    n = 2 ** 18
    tone_bin = 16 * TONE_BIN
    bits = np.where(tone(tone_bin, TONE, n=n) + np.random.default_rng(5).uniform(-1, 1, n) >= 0, 1.0, -1.0)
    noise_bins = 16 * EDGE - spectrum.MAIN_LOBE_BINS - 15
    noise = (1 - TONE ** 2 / 2) * noise_bins / (n / 2)
    measured = spectrum.measure(bits, FS, BAND, tone_bin)
    assert measured.signal_power == pytest.approx(TONE ** 2 / 2, rel=0.08)
    assert measured.sndr_db == pytest.approx(10 * math.log10(TONE ** 2 / 2 / noise), abs=0.8)


def test_strong_tone_above_the_band_does_not_leak_in():
    # A full-scale tone 22.5 bins above the band edge, between bins, leaks 1.3e-9 into the band
    # through a Hann window (six times the in-band spur) and 5e-12 through the four-term
    # Blackman-Harris window. The seven-term window keeps it near 4e-18.
    spur = 2e-5
    quiet = tone(TONE_BIN, TONE) + tone(40, spur)
    expected = 10 * math.log10(TONE ** 2 / spur ** 2)
    loud = quiet + tone(EDGE + 22.5, 1.0)
    assert spectrum.measure(quiet, FS, BAND, TONE_BIN).sndr_db == pytest.approx(expected, abs=1e-4)
    assert spectrum.measure(loud, FS, BAND, TONE_BIN).sndr_db == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("centre, offsets", [
    (EDGE, range(-6, 1)),      # the last band bin and below
    (EDGE + 1, range(-6, 0)),  # one bin out
    (EDGE + 7, []),
    (EDGE - 6, range(-6, 7)),
])
def test_upper_band_edge(centre, offsets):
    spur = 1e-3
    floor = 1e-5
    signal = tone(TONE_BIN, TONE) + tone(centre, spur) + tone(40, floor)
    noise = spur ** 2 / 2 * lobe_share(offsets) + floor ** 2 / 2
    assert spectrum.measure(signal, FS, BAND, TONE_BIN).noise_power == pytest.approx(noise, rel=1e-6)


@pytest.mark.parametrize("centre, offsets", [
    (spectrum.MAIN_LOBE_BINS + 1, range(0, 7)),  # the first band bin and above
    (spectrum.MAIN_LOBE_BINS, range(1, 7)),      # one bin below
])
def test_lower_band_edge(centre, offsets):
    spur = 1e-3
    floor = 1e-5
    signal = tone(TONE_BIN, TONE) + tone(centre, spur) + tone(40, floor)
    noise = spur ** 2 / 2 * lobe_share(offsets) + floor ** 2 / 2
    assert spectrum.measure(signal, FS, BAND, TONE_BIN).noise_power == pytest.approx(noise, rel=1e-6)


@pytest.mark.parametrize("side", [1, -1])
def test_tone_takes_seven_bins_either_side(side):
    # A spur eight bins from the tone puts its centre and outer half in the noise and its inner
    # six bins in the tone's lobe. It is in quadrature with the tone, so that the bins that they
    # share add in power.
    spur = 1e-3
    floor = 1e-5
    signal = tone(TONE_BIN, TONE) + tone(TONE_BIN + 8 * side, spur, phase=0.3 + math.pi / 2) + tone(40, floor)
    measured = spectrum.measure(signal, FS, BAND, TONE_BIN)
    assert measured.signal_power == pytest.approx(TONE ** 2 / 2 + spur ** 2 / 2 * lobe_share(range(1, 7)), rel=1e-9)
    assert measured.noise_power == pytest.approx(spur ** 2 / 2 * lobe_share(range(0, 7)) + floor ** 2 / 2, rel=1e-6)


def test_offset_stays_out_of_the_band():
    floor = 1e-5
    signal = tone(TONE_BIN, TONE) + tone(40, floor)
    measured = spectrum.measure(signal + 0.01, FS, BAND, TONE_BIN)
    assert measured.noise_power == pytest.approx(floor ** 2 / 2, rel=1e-6)


def test_band_edge_is_band_over_clock():
    # The fast range has the same edge bin. A 96 kHz band at the slow clock would take in a spur
    # that lies above 24 kHz, and swapped band and clock put the edge past Nyquist.
    spur = 1e-3
    floor = 1e-5
    signal = tone(TONE_BIN, TONE) + tone(4 * EDGE - 20, spur) + tone(40, floor)
    slow = spectrum.measure(signal, FS, BAND, TONE_BIN)
    fast = spectrum.measure(signal, 4 * FS, 4 * BAND, TONE_BIN)
    wide = spectrum.measure(signal, FS, 4 * BAND, TONE_BIN)
    assert slow.noise_power == pytest.approx(floor ** 2 / 2, rel=1e-6)
    assert fast.noise_power == pytest.approx(floor ** 2 / 2, rel=1e-6)
    assert wide.noise_power == pytest.approx((spur ** 2 + floor ** 2) / 2, rel=1e-6)
    with pytest.raises(spectrum.SpectrumError, match="Nyquist"):
        spectrum.measure(signal, BAND, FS, TONE_BIN)


@pytest.mark.parametrize("tone_bin", [EDGE - 6, EDGE + 20, 2 * spectrum.MAIN_LOBE_BINS])
def test_tone_lobe_outside_the_band_is_refused(tone_bin):
    with pytest.raises(spectrum.SpectrumError, match="lobe"):
        spectrum.measure(tone(tone_bin, TONE), FS, BAND, tone_bin)


@pytest.mark.parametrize("tone_bin", [EDGE - 7, 2 * spectrum.MAIN_LOBE_BINS + 1])
def test_tone_lobe_at_the_limits_is_taken(tone_bin):
    signal = tone(tone_bin, TONE) + tone(60 if tone_bin < 50 else 30, 1e-4)
    assert spectrum.measure(signal, FS, BAND, tone_bin).sndr_db == pytest.approx(10 * math.log10(TONE ** 2 / 1e-8), abs=1e-4)


@pytest.mark.parametrize("length", [2 ** 11, 3 * 2 ** 12, 2 ** 14 + 1])
def test_record_length_must_be_a_power_of_two(length):
    with pytest.raises(spectrum.SpectrumError, match="power of two"):
        spectrum.measure(np.ones(length), FS, BAND, 20)


def test_record_with_a_nan_is_refused():
    signal = tone(TONE_BIN, TONE)
    signal[5] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="finite"):
        spectrum.measure(signal, FS, BAND, TONE_BIN)


# AVERAGES
@pytest.mark.parametrize("order", [1, -1])
def test_averaged_sndr_averages_the_powers(order):
    records = [result(1.0, 1e-7), result(0.5, 4e-7)][::order]
    assert spectrum.averaged_sndr(records) == pytest.approx(10 * math.log10(0.75 / 2.5e-7), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_is_lowest_and_highest(order):
    records = [result(1.0, 1e-7), result(1.0, 3e-8), result(0.5, 4e-7)][::order]
    low, high = spectrum.spread(records)
    assert low == pytest.approx(10 * math.log10(0.5 / 4e-7))
    assert high == pytest.approx(10 * math.log10(1.0 / 3e-8))


def test_no_records_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.averaged_sndr([])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spread([])


# BIT FILES
def test_good_bit_file():
    bits = spectrum.read_bits(os.path.join(CASES, "good.txt"), 16)
    assert bits.tolist() == [-1.0 if c == "0" else 1.0 for c in "0110100110010110"]


def test_bit_file_without_newline(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1101")
    assert spectrum.read_bits(str(path), 4).tolist() == [1.0, 1.0, -1.0, 1.0]


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("short.txt", "15 bits, fewer than the 16"),
    ("long.txt", "17 bits, more than the 16"),
    ("garbled.txt", "'O' at offset 10 is not a bit"),
])
def test_bad_bit_files_fail(name, message):
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.read_bits(os.path.join(CASES, name), 16)


@pytest.mark.parametrize("text", ["0110\n\n", "0110\r\n", "01 10\n", "0110\x00"])
def test_stray_characters_are_garbled(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_bytes(text.encode())
    with pytest.raises(spectrum.SpectrumError, match="not a bit"):
        spectrum.read_bits(str(path), 4)


def test_empty_bit_file_is_short(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("")
    with pytest.raises(spectrum.SpectrumError, match="0 bits, fewer"):
        spectrum.read_bits(str(path), 4)


# PRIME BINS
def test_prime_bins_near_20_khz():
    assert spectrum.prime_bins(20e3, 3.072e6, 2 ** 18) == [1709, 1699]
    assert spectrum.prime_bins(20e3, 12.288e6, 2 ** 18) == [431, 421]


def test_prime_bins_tie_takes_the_lower_first():
    assert spectrum.prime_bins(12.0, 1024.0, 1024, count=3) == [11, 13, 7]


# INPUT NOISE
def band_power(sequence, fs, low, high):
    """Periodogram power of the bins from low to high, and the band that those bins span."""
    count = len(sequence)
    step = fs / count
    first, last = math.ceil(low / step), math.floor(high / step)
    transform = np.fft.rfft(sequence)
    power = np.sum(2 * np.abs(transform[first:last + 1]) ** 2) / count ** 2
    return power, (first - 0.5) * step, (last + 0.5) * step


def test_white_noise_level():
    # 8090 bins from 300 Hz to 24 kHz, so one standard deviation of the band power is 1.1 %
    white = 2e-14
    sequence = spectrum.noise_sequence(white, 0.0, FS, 2 ** 20, seed=1)
    power, low, high = band_power(sequence, FS, 300, 24e3)
    assert power == pytest.approx(white * (high - low), rel=0.05)
    assert np.var(sequence) == pytest.approx(white * FS / 2, rel=0.01)
    assert abs(np.mean(sequence)) < 1e-12 * np.std(sequence)


def test_white_and_flicker_noise_level():
    # A 10 kHz corner. One standard deviation of the band power is 1.7 % from 300 Hz to 24 kHz
    # and 3.9 % from 300 Hz to 3 kHz, where flicker gives nine tenths.
    white = 2e-14
    flicker = white * 1e4
    sequence = spectrum.noise_sequence(white, flicker, FS, 2 ** 20, seed=1)
    for low, high, tolerance in ((300, 24e3, 0.07), (300, 3e3, 0.16)):
        power, f1, f2 = band_power(sequence, FS, low, high)
        assert power == pytest.approx(white * (f2 - f1) + flicker * math.log(f2 / f1), rel=tolerance)
    assert abs(np.mean(sequence)) < 1e-12 * np.std(sequence)


def test_noise_seed():
    first = spectrum.noise_sequence(2e-14, 1e-10, FS, 2 ** 12, seed=7)
    again = spectrum.noise_sequence(2e-14, 1e-10, FS, 2 ** 12, seed=7)
    other = spectrum.noise_sequence(2e-14, 1e-10, FS, 2 ** 12, seed=8)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)
