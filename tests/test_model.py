import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model  # noqa: E402
import ntf  # noqa: E402
import spectrum  # noqa: E402

SLOW = 3.072e6
RECORD = 2 ** 18
SETTLE = 1024
DITHER_V2 = 1e-14
SEEDS = tuple(range(1, 17))


def ideal_records(folder, fs=SLOW, band=24e3):
    params = model.ideal(fs)
    amplitude = params["vref"] * 10 ** (-3 / 20)
    results = []
    for tone_bin in spectrum.prime_bins(20e3, fs, RECORD, 2):
        for seed in SEEDS:
            dither = np.random.default_rng(seed).normal(0.0, np.sqrt(DITHER_V2), SETTLE + RECORD)
            paths = model.run(params, folder, f"ideal_{tone_bin}_{seed}", RECORD, settle=SETTLE,
                              tone_amp=amplitude, tone_hz=tone_bin * fs / RECORD, noise=dither)
            bits = spectrum.read_bits(paths["bits"], RECORD)
            results.append(spectrum.measure(bits, fs, band, tone_bin))
    return results


# IDEAL LOOP AGAINST THE DISCRETE-TIME NTF
# Both sides are averages of 32 records, sixteen seeds on each of the two bins. One record of
# either is a chaotic draw with 0.25 to 0.36 dB of standard deviation, so an average of eight
# still moves by about 0.13 dB, which the 0.3 dB bound cannot absorb.
def test_ideal_model_gives_the_ntf_sqnr(tmp_path):
    model_sndr = spectrum.averaged_sndr(ideal_records(tmp_path))
    bins = spectrum.prime_bins(20e3, SLOW, RECORD, 2)
    _, ntf_sndr = ntf.sqnr(bins, SEEDS, n=RECORD, settle=SETTLE, dither_v2=DITHER_V2 / 0.36)
    print(f"ideal model {model_sndr:.3f} dB, discrete-time NTF {ntf_sndr:.3f} dB")
    assert abs(model_sndr - ntf_sndr) <= 0.3


def test_ideal_model_without_direct_path_loses_its_ntf(tmp_path):
    params = dict(model.ideal(SLOW), k0_step=0.0)
    paths = model.run(params, tmp_path, "no_direct_path", RECORD, settle=SETTLE,
                      tone_amp=0.6 * 10 ** (-3 / 20), tone_hz=1709 * SLOW / RECORD)
    result = spectrum.measure(spectrum.read_bits(paths["bits"], RECORD), SLOW, 24e3, 1709)
    assert result.sndr_db < 66


def test_ideal_model_dc_error_follows_the_resonator(tmp_path):
    # The resonator leaves the ideal loop a DC error of about -0.12% FS at +0.5 FS.
    params = model.ideal(12.288e6)
    paths = model.run(params, tmp_path, "dc", 2 ** 14, settle=64, dc=0.3)
    mean = spectrum.read_bits(paths["bits"], 2 ** 14).mean()
    assert -0.004 < mean - 0.5 < 0.0


# DIRECT PATH CALIBRATION
def test_calibrated_model_reads_the_measured_ratio(tmp_path):
    params = dict(model.ideal(12.288e6), fc_1=25e6, fc_2=70e6, a0_1=3000.0, a0_2=800.0, t_reg=0.4e-9)
    calibrated, bias = model.calibrate_direct_path(params, 0.82, tmp_path)
    assert 0.0 < bias < 0.3
    assert model.step_reading(calibrated, tmp_path) == pytest.approx(0.82, abs=0.01)


# INCREMENT FIT
def synthetic_loop(new, old, other, clocks=300, seed=3):
    rng = np.random.default_rng(seed)
    bits = rng.choice([-1.0, 1.0], clocks)
    y_other = rng.normal(0.0, 0.1, clocks)
    y = np.zeros(clocks)
    for k in range(clocks - 1):
        y[k + 1] = y[k] + 0.01 + new * bits[k + 1] + old * bits[k] + other * y_other[k]
    return y, y_other, bits


def test_increment_fit_recovers_the_coefficients():
    y, y_other, bits = synthetic_loop(-0.2, 0.03, 0.5)
    fit = model.increments(y, y_other, bits)
    assert fit["new"] == pytest.approx(-0.2)
    assert fit["old"] == pytest.approx(0.03)
    assert fit["other"] == pytest.approx(0.5)


def test_increment_fit_refuses_a_constant_bit():
    y, y_other, _ = synthetic_loop(-0.2, 0.03, 0.5)
    with pytest.raises(model.ModelError):
        model.increments(y, y_other, np.ones(len(y)))


def fits(y1_new, y2_old, y2_other):
    return {"y1": {"new": y1_new, "old": 0.1, "other": 0.001},
            "y2": {"new": -0.2, "old": y2_old, "other": y2_other}}


@pytest.mark.parametrize("order", [0, 1])
def test_dynamics_picks_the_largest_difference_in_both_orders(order):
    reference = fits(0.1, -0.02, 0.5)
    worse_y1 = fits(0.13, -0.02, 0.51)
    worse_y2 = fits(0.1, 0.0, 0.5)
    cases = [(worse_y1, "y1_new", 15.0), (worse_y2, "y2_old", 9.09)]
    if order:
        cases.reverse()
    for transistor, term, percent in cases:
        worst, name, _ = model.dynamics(transistor, reference)
        assert name == term
        assert worst == pytest.approx(percent, rel=1e-3)


# PARAMETERS AND RUNS
def test_missing_parameter_fails(tmp_path):
    params = model.ideal(SLOW)
    del params["r_t"]
    with pytest.raises(model.ModelError, match="r_t"):
        model.write_params(tmp_path / "p", params)


def test_noise_of_the_wrong_length_fails(tmp_path):
    with pytest.raises(model.ModelError, match="noise"):
        model.run(model.ideal(SLOW), tmp_path, "short", 100, settle=10, noise=np.zeros(50))


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.params"
    model.write_params(path, model.ideal(SLOW))
    path.write_text(path.read_text().replace("r_t ", "r_t x"))
    result = __import__("subprocess").run([str(model.BINARY), "--params", str(path), "--clocks", "10"],
                                          capture_output=True, text=True)
    assert result.returncode != 0
    assert "garbled.params:" in result.stderr
