import math
from dataclasses import dataclass

import numpy as np

BLACKMAN_HARRIS7 = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                    0.01081174209837, 0.00077658482522, 0.00001388721735)
MAIN_LOBE_BINS = 7
MIN_POINTS = 2 ** 12


class SpectrumError(Exception):
    pass


@dataclass(frozen=True)
class Measurement:
    signal_power: float
    noise_power: float
    sndr_db: float


# BIT FILES
def read_bits(path, count):
    """A text file of count characters 0 and 1 as +1.0 and -1.0 (1 is +1)."""
    try:
        with open(path, "rb") as handle:
            text = handle.read()
    except OSError as error:
        raise SpectrumError(f"cannot read the bit file {path}: {error.strerror}") from error

    if text.endswith(b"\n"):
        text = text[:-1]
    codes = np.frombuffer(text, dtype=np.uint8)
    wrong = np.nonzero((codes != ord("0")) & (codes != ord("1")))[0]
    if len(wrong):
        first = int(wrong[0])
        character = text[first:first + 1].decode("latin-1")
        raise SpectrumError(f"{path}: character {character!r} at offset {first} is not a bit "
                            f"({len(wrong)} such characters)")
    if len(codes) < count:
        raise SpectrumError(f"{path}: {len(codes)} bits, fewer than the {count} expected")
    if len(codes) > count:
        raise SpectrumError(f"{path}: {len(codes)} bits, more than the {count} expected")
    return np.where(codes == ord("1"), 1.0, -1.0)


# SPECTRUM
def blackman_harris7(n):
    k = np.arange(n)
    window = np.zeros(n)
    for m, coefficient in enumerate(BLACKMAN_HARRIS7):
        window += (-1) ** m * coefficient * np.cos(2 * np.pi * m * k / n)
    return window


def power_spectrum(signal):
    """One-sided power per bin, scaled so that a coherent sine of amplitude A sums to A^2/2."""
    x = np.asarray(signal, dtype=float)
    n = len(x)
    window = blackman_harris7(n)
    spectrum = np.fft.rfft(x * window)
    power = 2 * np.abs(spectrum) ** 2 / (n * np.sum(window ** 2))
    power[0] /= 2
    if n % 2 == 0:
        power[-1] /= 2
    return power


def prime_bins(frequency, fs, n, count=2):
    """The count prime bins nearest to frequency, nearest first, the lower first on a tie."""
    target = frequency * n / fs
    radius = 8
    while True:
        low = max(2, math.floor(target - radius))
        high = math.ceil(target + radius)
        found = [k for k in range(low, high + 1) if abs(k - target) <= radius and is_prime(k)]
        if len(found) >= count:
            found.sort(key=lambda k: (abs(k - target), k))
            return found[:count]
        radius *= 2


def is_prime(k):
    if k < 2:
        return False
    return all(k % divisor for divisor in range(2, math.isqrt(k) + 1))


# SNDR
def band_edge_bin(fs, band, n):
    """The last bin at or below band, counted in the band."""
    # The edges in use fall exactly on a bin, which rounding must not push one bin down.
    return math.floor(band * n / fs * (1 + 1e-12))


def measure(signal, fs, band, tone_bin):
    """Signal, noise and SNDR of one record, the tone taken as its main lobe."""
    x = np.asarray(signal, dtype=float)
    n = len(x)
    if x.ndim != 1:
        raise SpectrumError(f"a record must be one row of samples, not an array of shape {x.shape}")
    if n < MIN_POINTS or n & (n - 1):
        raise SpectrumError(f"a record of {n} points; a power of two of at least {MIN_POINTS} is needed")
    if not np.all(np.isfinite(x)):
        raise SpectrumError("the record holds a value that is not finite")
    if tone_bin != int(tone_bin):
        raise SpectrumError(f"tone bin {tone_bin} is not a whole bin")
    tone_bin = int(tone_bin)

    edge = band_edge_bin(fs, band, n)
    if edge >= n // 2:
        raise SpectrumError(f"the band of {band:g} Hz reaches Nyquist at fs = {fs:g} Hz")
    low, high = tone_bin - MAIN_LOBE_BINS, tone_bin + MAIN_LOBE_BINS
    if low <= MAIN_LOBE_BINS:
        raise SpectrumError(f"the lobe of tone bin {tone_bin} touches the DC lobe (bins 0 to {MAIN_LOBE_BINS})")
    if high > edge:
        raise SpectrumError(f"the lobe of tone bin {tone_bin} leaves the band, whose last bin is {edge}")

    power = power_spectrum(x)
    signal_power = float(np.sum(power[low:high + 1]))
    noise_power = float(np.sum(power[MAIN_LOBE_BINS + 1:low]) + np.sum(power[high + 1:edge + 1]))
    return Measurement(signal_power, noise_power, decibels(signal_power, noise_power))


def decibels(signal_power, noise_power):
    if signal_power <= 0:
        raise SpectrumError("the tone has no power")
    if noise_power <= 0:
        raise SpectrumError("the band holds no noise power")
    return 10 * math.log10(signal_power / noise_power)


def averaged_sndr(results):
    """SNDR of the signal and noise powers averaged over the records."""
    results = list(results)
    if not results:
        raise SpectrumError("no records to average")
    signal = sum(result.signal_power for result in results) / len(results)
    noise = sum(result.noise_power for result in results) / len(results)
    return decibels(signal, noise)


def spread(results):
    """Lowest and highest SNDR of a single record."""
    values = [result.sndr_db for result in results]
    if not values:
        raise SpectrumError("no records")
    return min(values), max(values)


# INPUT NOISE
def noise_sequence(white, flicker, fs, count, seed):
    """One sample a clock of noise with the one-sided PSD white + flicker/f, V^2/Hz.

    The PSD holds from fs/count to fs/2 and the sequence has zero mean. White noise of
    variance s^2 held over the clock reads 2 s^2/fs at low frequency, so white = 2 s^2/fs.
    """
    if count < 2 or count % 2:
        raise SpectrumError(f"a noise sequence of {count} samples; an even count is needed")
    if white < 0 or flicker < 0:
        raise SpectrumError("noise densities must not be negative")

    # Each bin k of the real sequence carries the variance PSD(f_k) fs/count, which a complex
    # bin gets from a circular Gaussian of mean square PSD fs count/2 and the Nyquist bin, half a
    # bin wide, from a real one of the same mean square.
    rng = np.random.default_rng(seed)
    bins = count // 2
    frequency = np.arange(1, bins + 1) * fs / count
    density = white + flicker / frequency
    scale = np.sqrt(density * fs * count / 2)
    draw = rng.standard_normal((2, bins))
    spectrum = np.zeros(bins + 1, dtype=complex)
    spectrum[1:] = scale * (draw[0] + 1j * draw[1]) / math.sqrt(2)
    spectrum[-1] = scale[-1] * draw[0, -1]
    return np.fft.irfft(spectrum, n=count)
