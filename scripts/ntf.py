import itertools
import sys

import numpy as np

import spectrum

NUMERATOR = (1.0, -1.999197, 1.0)
DENOMINATOR = (1.0, -1.218589, 0.447542)
OSR = 64
SLOW_CLOCK_HZ = 3.072e6
TONE_HZ = 20e3
SEEDS = (1, 2, 3, 4)


def simulate(u):
    """Error-feedback loop with the NTF above, an STF of 1 and a binary quantizer (full scale 1)."""
    # f = (N - D)/D e, so f[k] = b1 e[k-1] + b2 e[k-2] - a1 f[k-1] - a2 f[k-2]
    b1 = NUMERATOR[1] - DENOMINATOR[1]
    b2 = NUMERATOR[2] - DENOMINATOR[2]
    a1, a2 = DENOMINATOR[1], DENOMINATOR[2]

    output = np.empty(len(u))
    e1 = e2 = f1 = f2 = 0.0
    for k, sample in enumerate(np.asarray(u, dtype=float).tolist()):
        f = b1 * e1 + b2 * e2 - a1 * f1 - a2 * f2
        w = sample + f
        v = 1.0 if w >= 0 else -1.0
        output[k] = v
        e2, e1 = e1, v - w
        f2, f1 = f1, f
    return output


def sqnr(bins, seeds, amplitude_dbfs=-3, n=2 ** 18, settle=1024, dither_v2=1e-14):
    """Records of a sine on each bin with each seed's dither; their results and averaged SNDR."""
    amplitude = 10 ** (amplitude_dbfs / 20)
    k = np.arange(settle + n)
    results = []
    for tone_bin, seed in itertools.product(bins, seeds):
        rng = np.random.default_rng(seed)
        u = amplitude * np.sin(2 * np.pi * tone_bin * k / n) + rng.normal(0.0, np.sqrt(dither_v2), len(k))
        v = simulate(u)[settle:]
        results.append(spectrum.measure(v, 1.0, 1.0 / (2 * OSR), tone_bin))
    return results, spectrum.averaged_sndr(results)


def main():
    n = 2 ** 18
    bins = spectrum.prime_bins(TONE_HZ, SLOW_CLOCK_HZ, n)
    results, average = sqnr(bins, SEEDS, n=n)
    for (tone_bin, seed), result in zip(itertools.product(bins, SEEDS), results):
        print(f"bin {tone_bin} ({tone_bin * SLOW_CLOCK_HZ / n:.1f} Hz) seed {seed}: sqnr_db = {result.sndr_db:.3f}")
    low, high = spectrum.spread(results)
    print(f"sqnr_db = {average:.3f} (averaged over {len(results)} records, single records {low:.3f} to {high:.3f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
