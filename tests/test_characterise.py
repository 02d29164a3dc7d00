import math
import os
import stat
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import characterise  # noqa: E402
from characterise import CharacteriseError  # noqa: E402


def grid(low, high, per_decade=40):
    count = int(math.log10(high / low) * per_decade)
    return np.array([low * 10 ** (k / per_decade) for k in range(count + 1)])


# NOISE FIT
def test_noise_fit_recovers_white_and_flicker():
    frequency = grid(19, 26e3)
    density = np.sqrt(7e-15 + 1.5e-11 / frequency)
    white, flicker = characterise.noise_fit(frequency, density, 20, 24e3)
    assert white == pytest.approx(7e-15, rel=1e-6)
    assert flicker == pytest.approx(1.5e-11, rel=1e-6)


def test_noise_fit_keeps_to_the_band():
    # Above 24 kHz the spectrum rises, which the slow range's fit must not see.
    frequency = grid(19, 105e3)
    density = np.sqrt(2e-15 + 4e-12 / frequency + (frequency > 26e3) * 1e-13)
    white, flicker = characterise.noise_fit(frequency, density, 20, 24e3)
    assert white == pytest.approx(2e-15, rel=1e-6)
    assert flicker == pytest.approx(4e-12, rel=1e-6)


def test_noise_fit_refuses_a_spectrum_of_another_shape():
    frequency = grid(19, 26e3)
    density = np.sqrt(1e-15 + 1e-8 / frequency ** 2)
    with pytest.raises(CharacteriseError, match="noise fit gives"):
        characterise.noise_fit(frequency, density, 20, 24e3)


def test_noise_fit_refuses_a_grid_short_of_the_band():
    frequency = grid(30, 26e3)
    with pytest.raises(CharacteriseError, match="inside"):
        characterise.noise_fit(frequency, np.full(len(frequency), 1e-7), 20, 24e3)


# CHORD RESISTANCE
def test_chord_resistance_between_the_swing_ends():
    voltage = np.linspace(-0.4, 0.4, 81)
    current = voltage / 100e3 + 2e-7 * voltage ** 2 + 1e-6
    expected = 0.6 / ((0.3 / 100e3 + 2e-7 * 0.09) - (-0.3 / 100e3 + 2e-7 * 0.09))
    assert characterise.chord_resistance(voltage, current, -0.3, 0.3) == pytest.approx(expected, rel=1e-9)
    # a falling sweep gives the same chord
    falling = characterise.chord_resistance(voltage[::-1], current[::-1], -0.3, 0.3)
    assert falling == pytest.approx(expected, rel=1e-9)


def test_chord_resistance_keeps_its_sign():
    voltage = np.linspace(-0.4, 0.4, 9)
    assert characterise.chord_resistance(voltage, -voltage / 8.5e6, -0.35, 0.35) == pytest.approx(-8.5e6)


def test_chord_outside_the_sweep_is_refused():
    voltage = np.linspace(-0.2, 0.2, 9)
    with pytest.raises(CharacteriseError, match="covers"):
        characterise.chord_resistance(voltage, voltage / 1e5, -0.3, 0.3)


# CAPACITANCE
def test_capacitance_from_a_known_current():
    frequency = grid(1e3, 100e3, 10)
    current = 1j * 2 * np.pi * frequency * 23.8e-12 + 1e-12 * frequency
    assert characterise.bank_value(frequency, current) == pytest.approx(23.8e-12, rel=1e-6)
    # half the drive gives half the current
    assert characterise.bank_value(frequency, current / 2, drive=0.5) == pytest.approx(23.8e-12, rel=1e-6)


def test_capacitance_refuses_a_resistive_current():
    frequency = grid(1e3, 100e3, 10)
    current = 1j * 2 * np.pi * frequency * 1e-12 + 1e-6
    with pytest.raises(CharacteriseError, match="phase"):
        characterise.bank_value(frequency, current)


def test_capacitance_refuses_a_bank_that_moves_in_band():
    frequency = grid(1e3, 100e3, 10)
    current = 1j * 2 * np.pi * frequency * 6.5e-12 * (1 + frequency / 1e5)
    with pytest.raises(CharacteriseError, match="moves"):
        characterise.bank_value(frequency, current)


# AMPLIFIER
def tanh_amplifier(a0, vos, positive, negative, points=161, span=2.5e-3):
    vg = np.linspace(-vos - span / 2, -vos + span / 2, points)
    x = a0 * (vg + vos)
    y = np.where(x < 0, -positive * np.tanh(x / positive), -negative * np.tanh(x / negative))
    return vg, y


def test_amplifier_on_a_tanh_curve():
    vg, y = tanh_amplifier(5000, 0.3e-3, 0.8, 0.8)
    a0, vos, half, tenth = characterise.amplifier(vg, y)
    assert a0 == pytest.approx(5000, rel=2e-3)
    assert vos == pytest.approx(0.3e-3, abs=1e-8)
    assert half == pytest.approx(0.8 * math.sqrt(0.5), rel=5e-3)
    assert tenth == pytest.approx(0.8 * math.sqrt(0.9), rel=5e-3)


@pytest.mark.parametrize("positive, negative", [(0.9, 0.6), (0.6, 0.9)])
def test_amplifier_swing_is_the_smaller_side(positive, negative):
    vg, y = tanh_amplifier(2000, -1e-3, positive, negative, span=5e-3)
    _, vos, half, tenth = characterise.amplifier(vg, y)
    assert vos == pytest.approx(-1e-3, abs=1e-8)
    assert half == pytest.approx(0.6 * math.sqrt(0.5), rel=5e-3)
    assert tenth == pytest.approx(0.6 * math.sqrt(0.9), rel=5e-3)


def test_amplifier_refuses_a_sweep_short_of_half_gain():
    vg, y = tanh_amplifier(5000, 0.0, 0.8, 0.8, span=0.2e-3)
    with pytest.raises(CharacteriseError, match="0.5 of the centre gain"):
        characterise.amplifier(vg, y)


def test_amplifier_refuses_a_non_inverting_output():
    vg, y = tanh_amplifier(5000, 0.0, 0.8, 0.8)
    with pytest.raises(CharacteriseError, match="monotonically"):
        characterise.amplifier(vg, -y)


# TRIM CHOICE
def test_trim_choice_takes_the_nearest_in_both_orders():
    ratios = [0.80 + 0.03 * code for code in range(16)]
    ratios[5], ratios[6] = 0.975, 0.99
    assert characterise.trim_choice(ratios) == 5
    ratios[5], ratios[6] = 0.96, 0.985
    assert characterise.trim_choice(ratios) == 6


def test_trim_choice_on_a_tie_takes_the_lower_code():
    ratios = [1.5] * 16
    ratios[9], ratios[2] = 0.97, 0.99
    assert characterise.trim_choice(ratios) == 2


def test_trim_choice_needs_sixteen_codes():
    with pytest.raises(CharacteriseError, match="16 codes"):
        characterise.trim_choice([0.98] * 15)


# COMPARATOR OFFSET
def sweeps(offset, ramp=2e-3, count=12):
    step = 2 * ramp / count
    rising = -ramp + step * np.arange(count + 1)
    falling = ramp - step / 2 - step * np.arange(count)
    vin = np.concatenate((rising, falling))
    return vin, (vin + offset > 0).astype(int), step


@pytest.mark.parametrize("offset", [0.41e-3, -0.27e-3, 0.0])
def test_comparator_offset_within_a_quarter_step(offset):
    vin, decisions, step = sweeps(offset)
    assert characterise.comparator_offset(vin, decisions, step) == pytest.approx(offset, abs=step / 4 + 1e-12)


def test_comparator_offset_refuses_inverted_decisions():
    vin, decisions, step = sweeps(0.1e-3)
    with pytest.raises(CharacteriseError, match="against the sign"):
        characterise.comparator_offset(vin, 1 - decisions, step)


def test_comparator_offset_refuses_a_chattering_sweep():
    vin, decisions, step = sweeps(0.1e-3)
    decisions[3] = 1
    with pytest.raises(CharacteriseError, match="flips 3 times"):
        characterise.comparator_offset(vin, decisions, step)


# DECK TEXT
def test_trim_sources_of_a_code():
    text = "Vt0 t0 0 {vdd}\nVt1 t1 0 {vdd}\nVt2 t2 0 {vdd}\nVt3 t3 0 0\nVdd vdd 0 {vdd}\n"
    assert characterise.set_trim(text, 6, "deck").splitlines()[:4] == [
        "Vt0 t0 0 {0*vdd}", "Vt1 t1 0 {1*vdd}", "Vt2 t2 0 {1*vdd}", "Vt3 t3 0 {0*vdd}"]
    with pytest.raises(CharacteriseError, match="3 trim sources"):
        characterise.set_trim(text.replace("Vt3 t3 0 0\n", ""), 6, "deck")
    with pytest.raises(CharacteriseError, match="0 to 15"):
        characterise.set_trim(text, 16, "deck")


def test_bench_texts_are_reused_with_their_changes():
    title, body = characterise.noise_deck(12)
    assert title.startswith("Integrator 1")
    assert "$ROOT" not in body and 'echo "out_offset_mv' not in body
    assert "Vt2 t2 0 {1*vdd}" in body and "Vt0 t0 0 {0*vdd}" in body

    _, body = characterise.direct_path_deck(0, 3)
    assert ".param fast_range=0" in body and ".param trim_code=3" in body

    deck = characterise.loop_gain_deck(1, 7)
    assert ".param fast_range=1" in deck
    assert deck.count(characterise.LOOP_SWEEP) == 4
    assert deck.count("\nop\n") == 1
    assert "ota1_cv.txt" not in deck and "ota2_gain.txt" not in deck
    assert "ota1_op.txt" in deck and "ota2_op.txt" in deck


# RESULT FILES
def test_missing_results_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="missing"):
        characterise.results(str(tmp_path), "transfer.txt", ("y1",))


def test_garbled_results_file_fails(tmp_path):
    (tmp_path / "states.txt").write_text(" v-sweep inp inn\n 0 1e-6 -1e-6\n 1 2e-6 nonsense\n")
    with pytest.raises(CharacteriseError, match="unparsed"):
        characterise.results(str(tmp_path), "states.txt", ("inp", "inn"))


def test_results_file_without_a_vector_fails(tmp_path):
    (tmp_path / "states.txt").write_text(" v-sweep inp\n 0 1e-6\n 1 2e-6\n")
    with pytest.raises(CharacteriseError, match="inn"):
        characterise.results(str(tmp_path), "states.txt", ("inp", "inn"))


def test_garbled_ac_results_file_fails(tmp_path):
    (tmp_path / "banks.txt").write_text("frequency bank1 bank1\n1e3 1e-9\n")
    with pytest.raises(CharacteriseError):
        characterise.ac_results(str(tmp_path), "banks.txt", ("bank1",))


def test_figures_out_of_range_or_not_finite_fail():
    assert characterise.checked({"r_in": 101e3})["r_in"] == 101e3
    with pytest.raises(CharacteriseError, match="outside"):
        characterise.checked({"r_in": 50.5e3})
    with pytest.raises(CharacteriseError, match="not finite"):
        characterise.checked({"c1": float("nan")})


def test_parameter_file_round_trip_and_garbled_file(tmp_path):
    path = str(tmp_path / "parameters.txt")
    characterise.write_parameters(path, {"fast_range": 1, "r_in": 100.05e3, "c1": 5.95e-12})
    assert characterise.read_parameters(path) == {"fast_range": 1.0, "r_in": 100.05e3, "c1": 5.95e-12}
    (tmp_path / "parameters.txt").write_text("r_in 1e5\nc1 = 5e-12\n")
    with pytest.raises(CharacteriseError, match=":2"):
        characterise.read_parameters(path)


# NGSPICE RUNS
# A stand-in for ngspice on PATH, so that the run's error handling is tried without a simulator.
def fake_ngspice(folder, output, status):
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\nprintf '%s\\n' '{output}'\nexit {status}\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n.param vref=0.6\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_run_deck_passes_output_through_and_includes_the_corner(run_folder, capsys):
    fake_ngspice(run_folder, "Note: Simulation executed", 0)
    folder = characterise.run_deck("banks", "title", "R1 a 0 1k\n")
    assert "Note: Simulation executed" in capsys.readouterr().out
    deck = open(os.path.join(folder, "deck.sp")).read().splitlines()
    assert deck[0] == "title"
    assert deck[1:3] == [f'.include "{run_folder / name}"' for name in ("header.spice", "cells.spice")]
    assert deck[-1] == ".end"


@pytest.mark.parametrize("output, status", [
    ("Error: unknown subckt: x1", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-06", 0),
    ("Note: done", 1),
])
def test_run_deck_fails_on_an_ngspice_error(run_folder, output, status):
    fake_ngspice(run_folder, output, status)
    with pytest.raises(CharacteriseError):
        characterise.run_deck("banks", "title", "R1 a 0 1k\n")


def test_run_deck_refuses_a_project_path(run_folder):
    fake_ngspice(run_folder, "", 0)
    with pytest.raises(CharacteriseError, match="project path"):
        characterise.run_deck("banks", "title", ".include $ROOT/circuits/bias.spice\n")


def test_corner_needs_its_header_values(run_folder):
    (run_folder / "header.spice").write_text(".param vdd=1.2\n")
    with pytest.raises(CharacteriseError, match="vref"):
        characterise.corner()
