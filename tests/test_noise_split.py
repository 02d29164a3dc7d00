import math
import os
import subprocess
import sys

import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import noise_split  # noqa: E402

KELVIN = 300.15
FOUR_KT = 4 * 1.380649e-23 * KELVIN


def grid(low, high, per_decade=40):
    count = int(math.log10(high / low) * per_decade)
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def write_run(folder, density, r_t_cm=400e3):
    with open(folder / "input_noise_op.txt", "w") as handle:
        handle.write(" vdd r_in r_dac r_t_cm\n")
        handle.write(f" 1.2 9.95e4 9.94e4 {-r_t_cm:.6e}\n")
    for name, top in (("slow", 26e3), ("fast", 105e3)):
        with open(folder / f"input_noise_{name}.txt", "w") as handle:
            handle.write(" frequency noise.inoise_spectrum\n")
            for f in grid(19, top):
                handle.write(f" {f:.10e} {density(f):.10e}\n")


def run(folder, temp="27"):
    env = dict(os.environ, SIGNOFF_TEMP=temp)
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "noise_split.py"), str(folder)],
                          capture_output=True, text=True, env=env)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_flat_spectrum_integrates_exactly():
    frequency = grid(19, 26e3)
    total = noise_split.band_power(frequency, [2e-7] * len(frequency), 20, 24e3)
    assert total == pytest.approx(4e-14 * (24e3 - 20), rel=1e-12)


def test_band_edges_cut_a_sloped_spectrum():
    frequency = [10.0, 20.0, 30.0, 40.0]
    density = [math.sqrt(f) for f in frequency]  # power equal to f, linear between points
    assert noise_split.band_power(frequency, density, 15, 35) == pytest.approx((35 ** 2 - 15 ** 2) / 2)


def test_grid_short_of_the_band_is_refused():
    frequency = grid(20, 24e3)
    with pytest.raises(ValueError, match="inside"):
        noise_split.band_power(frequency, [1e-7] * len(frequency), 20, 24e3)


def test_resistor_hand_count():
    t_port = 380e3 + 1 / (1 / 20e3 + 1 / 0.94e3)
    expected = 2 * FOUR_KT * (50 + 100e3 * (1 + 1 + 100e3 / t_port))
    assert noise_split.resistor_density(100e3, 100e3, 400e3, KELVIN) == pytest.approx(expected, rel=1e-12)
    assert expected * (24e3 - 20) == pytest.approx(0.18e-9, rel=0.01)


def test_split_of_a_flat_spectrum(tmp_path):
    write_run(tmp_path, lambda f: 0.15e-6)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    total = 0.15e-6 ** 2 * (24e3 - 20)
    assert found["input_noise_slow_uv"] == pytest.approx(1e6 * math.sqrt(total), rel=1e-4)
    resistors = found["resistor_noise_slow_uv"] ** 2
    assert found["ota1_noise_slow_uv"] ** 2 + resistors == pytest.approx(found["input_noise_slow_uv"] ** 2, rel=1e-3)
    assert found["input_noise_fast_uv"] == pytest.approx(2 * found["input_noise_slow_uv"], rel=1e-3)


def test_total_below_the_resistors_fails(tmp_path):
    write_run(tmp_path, lambda f: 0.05e-6)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "not below the total" in result.stderr


def test_missing_temperature_fails(tmp_path):
    write_run(tmp_path, lambda f: 0.15e-6)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "noise_split.py"), str(tmp_path)],
                            capture_output=True, text=True, env=env)
    assert result.returncode == 1
    assert "SIGNOFF_TEMP" in result.stderr


def test_garbled_spectrum_fails(tmp_path):
    write_run(tmp_path, lambda f: 0.15e-6)
    with open(tmp_path / "input_noise_slow.txt", "a") as handle:
        handle.write(" 3.0e4 nan\n")
    result = run(tmp_path)
    assert result.returncode == 1


def test_missing_spectrum_fails(tmp_path):
    write_run(tmp_path, lambda f: 0.15e-6)
    os.remove(tmp_path / "input_noise_fast.txt")
    result = run(tmp_path)
    assert result.returncode == 1
