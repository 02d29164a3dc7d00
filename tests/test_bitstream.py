import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bitstream  # noqa: E402

VDD = 1.2
PERIOD = 81.38e-9


def stream(fraction, count):
    """A first-order sigma-delta of a DC input, as +1 and -1."""
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1.0 if state >= 0 else -1.0
        state += fraction - bit
        bits.append(bit)
    return np.array(bits)


def transient(bits, release_clocks=3, current=lambda t: 0.5e-3 + 0 * t, step=0.13,
              reset_y1=0.0, reset_y2=0.0, cm1_error=0.0, cm2_error=0.0):
    """A wrdata-like record: clock, DOUT changing after each rising edge, reset, supply and y2."""
    points = 40
    total = len(bits) + release_clocks + 2
    time = np.arange(total * points) * PERIOD / points
    phase = (time / PERIOD) % 1.0
    clk = np.where(phase < 0.5, VDD, 0.0)
    reset = np.where(time < (release_clocks + 0.25) * PERIOD, VDD, 0.0)
    dout = np.zeros_like(time)
    bit = np.zeros_like(time)
    y2 = np.zeros_like(time)
    for k, value in enumerate(bits):
        # bit k changes after the rising edge at release_clocks + k periods and is read half a period later
        start = (release_clocks + k) * PERIOD + 0.02 * PERIOD
        level = VDD if value > 0 else 0.0
        dout[time >= start] = level
        bit[time >= start] = level
    feedback = np.where(bit > VDD / 2, 1.0, -1.0)
    # y1 is a slow wave that drives a ramp in y2, so the fit must take it out.
    y1 = 0.1 * np.sin(2 * np.pi * time / (37 * PERIOD))
    y2 = -step / 2 * feedback + 0.02 * np.cumsum(y1) / points
    # While reset is held, each integrator sits at its given offset from its VCM.
    held = reset > VDD / 2
    y1 = np.where(held, reset_y1, y1)
    y2 = np.where(held, reset_y2, y2)
    cm1 = 0.4 + np.where(held, cm1_error, 0.0)
    cm2 = 0.6 + np.where(held, cm2_error, 0.0)
    return {"time": time, "v(clk)": clk, "v(dout)": dout, "v(xmod.reset)": reset,
            "v(vdd)": np.full_like(time, VDD), "i(vdd_sense)": current(time),
            "v(xmod.o1p)": cm1 + y1 / 2, "v(xmod.o1n)": cm1 - y1 / 2,
            "v(xmod.o2p)": cm2 + y2 / 2, "v(xmod.o2n)": cm2 - y2 / 2, "v(xmod.bit)": bit,
            "v(xmod.vcm1)": np.full_like(time, 0.4), "v(xmod.vcm2)": np.full_like(time, 0.6)}


def write(path, columns, dc_input):
    columns = dict(columns)
    columns["v(dcin)"] = np.full_like(columns["time"], dc_input)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_triangular_mean_of_known_streams():
    assert bitstream.triangular_mean(np.ones(320)) == pytest.approx(1.0)
    assert bitstream.triangular_mean(-np.ones(320)) == pytest.approx(-1.0)
    for fraction in (0.5, -0.5, 0.25, 0.0):
        assert bitstream.triangular_mean(stream(fraction, 320)) == pytest.approx(fraction, abs=0.002)


def test_mean_ignores_the_settling_bits():
    bits = np.concatenate((np.ones(64), stream(-0.5, 256)))
    assert bitstream.triangular_mean(bits) == pytest.approx(-0.5, abs=0.002)


def test_short_or_garbled_streams_fail():
    with pytest.raises(bitstream.BitstreamError):
        bitstream.triangular_mean(stream(0.5, 300))
    with pytest.raises(bitstream.BitstreamError):
        bitstream.triangular_mean(np.full(320, 0.5))


@pytest.mark.parametrize("fraction", [0.5, -0.5, 0.1])
def test_whole_record(tmp_path, fraction):
    path = tmp_path / "loop.txt"
    write(path, transient(stream(fraction, 330), step=0.13), fraction)
    figures = bitstream.measure(str(path))
    assert figures["mean"] == pytest.approx(fraction, abs=0.002)
    assert figures["mean_error_pct"] < 0.2
    assert figures["supply_ma"] == pytest.approx(0.5, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(600 * (figures["mean"] - fraction))


@pytest.mark.parametrize("dc_input, fraction", [(0.5, 0.45), (-0.5, -0.45), (0.0, 0.05)])
def test_offset_is_the_mean_error_in_millivolts(tmp_path, dc_input, fraction):
    path = tmp_path / "loop.txt"
    write(path, transient(stream(fraction, 330)), dc_input)
    expected = (fraction - dc_input) * 600
    assert bitstream.measure(str(path))["offset_mv"] == pytest.approx(expected, abs=1.5)


def test_sign_error_is_caught(tmp_path):
    path = tmp_path / "loop.txt"
    write(path, transient(stream(-0.5, 330)), 0.5)
    assert bitstream.measure(str(path))["mean_error_pct"] > 99


def test_eld_step_size_and_sign(tmp_path):
    path = tmp_path / "loop.txt"
    write(path, transient(stream(0.3, 330), step=0.13), 0.3)
    assert bitstream.measure(str(path))["eld_step_v"] == pytest.approx(0.13, rel=0.05)
    write(path, transient(stream(0.3, 330), step=-0.13), 0.3)
    assert bitstream.measure(str(path))["eld_step_v"] == pytest.approx(-0.13, rel=0.05)


def test_supply_window_uses_the_measured_bits(tmp_path):
    path = tmp_path / "loop.txt"
    early = 10 * PERIOD
    write(path, transient(stream(0.1, 330), current=lambda t: np.where(t < early, 5e-3, 1e-3)), 0.1)
    assert bitstream.measure(str(path))["supply_ma"] == pytest.approx(1.0, rel=1e-3)


def test_reset_state_at_release(tmp_path):
    path = tmp_path / "loop.txt"
    write(path, transient(stream(0.3, 330), reset_y1=0.060, reset_y2=-0.150, cm1_error=-0.020,
                          cm2_error=0.070), 0.3)
    figures = bitstream.measure(str(path))
    assert figures["reset_y1_mv"] == pytest.approx(60, abs=0.5)
    assert figures["reset_y2_mv"] == pytest.approx(150, abs=0.5)
    assert figures["reset_cm1_mv"] == pytest.approx(20, abs=0.5)
    assert figures["reset_cm2_mv"] == pytest.approx(70, abs=0.5)
    write(path, transient(stream(0.3, 330), reset_y1=-0.150, reset_y2=0.060, cm1_error=0.070,
                          cm2_error=-0.020), 0.3)
    figures = bitstream.measure(str(path))
    assert figures["reset_y1_mv"] == pytest.approx(150, abs=0.5)
    assert figures["reset_y2_mv"] == pytest.approx(60, abs=0.5)
    assert figures["reset_cm1_mv"] == pytest.approx(70, abs=0.5)
    assert figures["reset_cm2_mv"] == pytest.approx(20, abs=0.5)


def test_reset_state_needs_a_release():
    time = np.linspace(0, 1e-6, 100)
    held = np.full_like(time, VDD)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.reset_state(time, held, VDD, [(held, held)], [held])


def test_eld_step_needs_both_kinds_of_edges(tmp_path):
    path = tmp_path / "loop.txt"
    write(path, transient(stream(0.0, 330)), 0.0)
    figures = bitstream.measure(str(path))
    assert "eld_step_ratio" not in figures
    assert figures["mean_error_pct"] < 0.2


def test_missing_file_and_vectors_fail(tmp_path):
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(str(tmp_path / "absent.txt"))
    columns = transient(stream(0.0, 330))
    del columns["v(dout)"]
    path = tmp_path / "loop.txt"
    write(path, columns, 0.0)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(str(path))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write(path, transient(stream(0.0, 330)), 0.0)
    lines = path.read_text().splitlines()
    lines[100] = "1.0e-7 garbage"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(str(path))


def test_too_few_bits_after_reset_fail(tmp_path):
    path = tmp_path / "loop.txt"
    write(path, transient(stream(0.0, 200)), 0.0)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(str(path))


def test_main_prints_figures_and_fails_cleanly(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    write(path, transient(stream(0.5, 330)), 0.5)
    assert bitstream.main(["bitstream.py", str(path)]) == 0
    assert "mean_error_pct = " in capsys.readouterr().out
    assert bitstream.main(["bitstream.py", str(tmp_path / "absent.txt")]) == 1


def test_demo_verdict(tmp_path):
    import demo

    run = tmp_path / "run" / "spec" / "loop_fast" / "tt"
    run.mkdir(parents=True)
    assert demo.main(["demo.py", str(tmp_path / "run")]) == 1
    write(run / "loop.txt", transient(stream(0.5, 330)), 0.5)
    assert demo.main(["demo.py", str(tmp_path / "run")]) == 0
    write(run / "loop.txt", transient(stream(0.45, 330)), 0.5)
    assert demo.main(["demo.py", str(tmp_path / "run")]) == 1
    other = tmp_path / "run" / "spec" / "loop_fast" / "ss_cold"
    other.mkdir()
    write(other / "loop.txt", transient(stream(0.5, 330)), 0.5)
    assert demo.main(["demo.py", str(tmp_path / "run")]) == 1
