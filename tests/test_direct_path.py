import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import direct_path  # noqa: E402
from bitstream import ELD_NOMINAL_V, BitstreamError  # noqa: E402

VDD = 1.2
PERIOD = 81.38e-9
POINTS = 400            # a period
DRIFT = 0.14            # V a period, from the resistor DAC
COLUMNS = ("v(clk)", "v(reset)", "v(bit)", "v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)", "v(vdd)")


def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0.0, 1.0)


def record(bits, ratio=0.85, delay=0.32e-9, release=1.5):
    """A direct_path record: reset released at a rising edge, then one bit a period from there.

    y2 moves by the direct-path step at each flip and by a drift that follows the new bit and y1,
    and y1 changes only at the falling edges, so the step regression is exact.
    """
    clocks = release + len(bits) + 1
    time = np.arange(int(clocks * POINTS)) * PERIOD / POINTS
    phase = (time / PERIOD) % 1.0
    # CLK crosses VDD/2 on each edge, rising at half a period
    clk = np.clip(np.minimum(phase - 0.5, 1.0 - phase) * PERIOD / 1e-9 + 0.5, 0.0, 1.0) * VDD
    reset = np.where(time < release * PERIOD + 0.1e-9, VDD, 0.0)
    edges = (release + np.arange(len(bits))) * PERIOD

    bit = np.zeros_like(time)
    for edge, old, new in zip(edges, np.concatenate(([-1.0], bits[:-1])), bits):
        if new != old:
            start = edge + delay - 1e-9
            bit = np.where(time >= start, ramp(time, start, 2e-9, (old > 0) * VDD, (new > 0) * VDD), bit)

    levels = 0.06 * np.sin(0.61 * np.arange(len(bits) + 3))
    y1 = levels[np.clip(np.floor(time / PERIOD + 1e-9).astype(int), 0, len(levels) - 1)]
    latest = np.searchsorted(edges, time + 1e-15, side="right") - 1
    rate = np.where(latest >= 0, -(DRIFT * bits[np.maximum(latest, 0)] + 0.5 * y1) / PERIOD, 0.0)
    y2 = np.concatenate(([0.0], np.cumsum(rate[:-1]) * PERIOD / POINTS))
    for edge, old, new in zip(edges, np.concatenate(([-1.0], bits[:-1])), bits):
        y2 += ramp(time, edge + 0.5e-9, 1e-9, 0.0, -ratio * ELD_NOMINAL_V * (new - old) / 2)
    return {"time": time, "v(clk)": clk, "v(reset)": reset, "v(bit)": bit,
            "v(o1p)": 0.4 + y1 / 2, "v(o1n)": 0.4 - y1 / 2, "v(o2p)": 0.6 + y2 / 2, "v(o2n)": 0.6 - y2 / 2,
            "v(vdd)": np.full_like(time, VDD)}


def expected(ratio):
    """The step that the regression reads.

    It reads y2 a fortieth of its window before the edge, so the old bit's drift over that stretch
    is counted in the step.
    """
    return ratio - 2 * DRIFT * (direct_path.WINDOW / 40) / ELD_NOMINAL_V


def pattern(count):
    return np.array([1.0 if (k // 2) % 2 == 0 else -1.0 for k in range(count)])


def write(path, data, columns=COLUMNS):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for row in zip(data["time"], *(data[name] for name in columns)):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def test_step_and_register_delay(tmp_path):
    path = tmp_path / "direct_path.txt"
    write(path, record(pattern(27), ratio=0.85, delay=0.32e-9))
    figures = direct_path.measure(str(path))
    assert figures["step_ratio"] == pytest.approx(expected(0.85), rel=1e-4)
    assert figures["t_reg_ns"] == pytest.approx(0.32, abs=2e-3)
    assert figures["kept_bits"] >= 12 and figures["flipped_bits"] >= 12


def test_reversed_direct_path_reads_negative(tmp_path):
    path = tmp_path / "direct_path.txt"
    write(path, record(pattern(27), ratio=-0.85))
    assert direct_path.measure(str(path))["step_ratio"] == pytest.approx(expected(-0.85), rel=1e-4)


def test_too_few_kept_bits_are_refused(tmp_path):
    path = tmp_path / "direct_path.txt"
    write(path, record(np.array([1.0, -1.0] * 14)))
    with pytest.raises(BitstreamError, match="kept"):
        direct_path.measure(str(path))


def test_missing_vector_is_refused(tmp_path):
    path = tmp_path / "direct_path.txt"
    write(path, record(pattern(27)), columns=COLUMNS[:-1])
    with pytest.raises(BitstreamError, match="v\\(vdd\\)"):
        direct_path.measure(str(path))


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "direct_path.py")],
                          capture_output=True, text=True, env=env)


def test_script_prints_the_figures(tmp_path):
    write(tmp_path / "direct_path.txt", record(pattern(27), ratio=1.1))
    result = run(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["step_ratio"]) == pytest.approx(expected(1.1), rel=1e-4)
    assert "t_reg_ns" in figures


def test_script_fails_without_its_file(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
