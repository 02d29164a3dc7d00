import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ntf  # noqa: E402
import spectrum  # noqa: E402


def test_output_is_a_bitstream_that_follows_a_dc_input():
    u = np.full(20000, 0.3)
    v = ntf.simulate(u)
    assert set(np.unique(v)) == {-1.0, 1.0}
    assert np.mean(v[1000:]) == pytest.approx(0.3, abs=2e-3)
    assert np.mean(ntf.simulate(-u)[1000:]) == pytest.approx(-0.3, abs=2e-3)


def test_notch_of_the_optimised_zeros():
    # The zeros sit at fB/sqrt(3), bin 295.6 of 2^16 at OSR 64. The shaped error of a small input
    # is summed over 16-bin groups of the band, and the deepest group must hold the notch.
    n = 2 ** 16
    settle = 1024
    u = 0.01 + np.random.default_rng(5).normal(0.0, 1e-3, n + settle)
    error = ntf.simulate(u)[settle:] - u[settle:]
    power = spectrum.power_spectrum(error)

    edge = n // (2 * ntf.OSR)
    notch = n / (2 * ntf.OSR) / math.sqrt(3)
    width = 16
    first = 16
    groups = power[first:edge].reshape(-1, width).sum(axis=1)
    deepest = int(np.argmin(groups))
    assert first + deepest * width <= notch < first + (deepest + 1) * width
    assert groups[deepest] < 0.1 * np.median(groups)


def test_sine_passes_at_unity_gain():
    # The quantizer's error carries a part of the tone, which the NTF passes weakly at 20 kHz,
    # so the tone comes out about 0.2 % low in power.
    results, _ = ntf.sqnr([431], [1], n=2 ** 16)
    assert results[0].signal_power == pytest.approx(10 ** (-3 / 10) / 2, rel=0.01)


def test_sqnr_of_the_ideal_loop():
    # The ideal loop gives 72.8 to 73.6 dB over prime tone bins near 20 kHz on 2^18 points at
    # -3 dBFS. Single records of 32 seeds on each of these bins spread with a standard deviation
    # of 0.25 dB, so an average of eight records has about 0.09 dB, and the band is that range
    # widened by 0.3 dB either side. Zeros at DC would give 69.8 dB. All eight records take
    # about a second.
    bins = spectrum.prime_bins(ntf.TONE_HZ, ntf.SLOW_CLOCK_HZ, 2 ** 18)
    results, average = ntf.sqnr(bins, ntf.SEEDS)
    assert len(results) == 8
    assert 72.5 <= average <= 73.9
    low, high = spectrum.spread(results)
    assert 72.0 <= low <= high <= 74.5
