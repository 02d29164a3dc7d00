"""Runs the Verilator model of the loop and reads what it writes."""
import math
import os
import subprocess
from pathlib import Path

import numpy as np

import bitstream

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "godelta_model"

# IDEAL LOOP
# CIFB coefficients of the plan, normalised to the clock period, and the state scaling.
A1 = 0.22787
A2 = 0.78063
RESONATOR = 8.032e-4
K0 = 0.36182
SCALE1 = 0.6
SCALE2 = 0.3
CC_OVER_C2 = K0 * SCALE2
STEP_NS = 1.3

KEYS = ("fs", "vref", "r_in", "r_dac1", "r_t", "r2", "r_dac2", "c1", "c2", "k0_step",
        "i_dac1_offset", "i_dac2_offset", "a0_1", "fc_1", "vos_1", "swing_1",
        "a0_2", "fc_2", "vos_2", "swing_2", "vos_cmp", "t_reg", "half_gain_1", "half_gain_2")


class ModelError(Exception):
    pass


def ideal(fs, vref=0.6, r_in=1e5, r2=1e5):
    """Nominal R and C for the coefficients, ideal OTAs, no offset and no delay past Ts/2."""
    period = 1.0 / fs
    c1 = period / (SCALE1 * A1 * r_in)
    return {
        "fs": fs, "vref": vref,
        "r_in": r_in, "r_dac1": r_in, "r_t": r_in * SCALE2 * A1 / RESONATOR,
        "r2": r2, "r_dac2": r2 / (A2 * SCALE1),
        "c1": c1, "c2": period * SCALE1 / (SCALE2 * r2), "k0_step": CC_OVER_C2,
        "i_dac1_offset": 0.0, "i_dac2_offset": 0.0,
        "a0_1": 0.0, "fc_1": 0.0, "vos_1": 0.0, "swing_1": 10.0,
        "a0_2": 0.0, "fc_2": 0.0, "vos_2": 0.0, "swing_2": 10.0,
        "vos_cmp": 0.0, "t_reg": 0.0, "half_gain_1": 10.0, "half_gain_2": 10.0,
    }


def steps_for(fs):
    """Sub-steps a period, even, so that each is at most STEP_NS."""
    steps = math.ceil(1e9 / (fs * STEP_NS))
    return steps + steps % 2


def write_params(path, params):
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as handle:
        for key in KEYS:
            value = float(params[key])
            if not math.isfinite(value):
                raise ModelError(f"parameter {key} is not finite")
            handle.write(f"{key} {value!r}\n")


def run(params, folder, name, clocks, settle=1024, dc=0.0, tone_amp=0.0, tone_hz=0.0,
        noise=None, edges=False, wave=False):
    """One model run in folder; returns the paths of what it wrote."""
    if not BINARY.is_file():
        raise ModelError(f"{BINARY} is missing (make model)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {"params": folder / f"{name}.params", "bits": folder / f"{name}.bits"}
    write_params(paths["params"], params)
    command = [str(BINARY), "--params", str(paths["params"]), "--clocks", str(clocks),
               "--settle", str(settle), "--steps", str(steps_for(params["fs"])),
               "--dc", repr(float(dc)), "--tone-amp", repr(float(tone_amp)),
               "--tone-hz", repr(float(tone_hz)), "--bits", str(paths["bits"])]
    if noise is not None:
        samples = np.asarray(noise, dtype="<f8")
        if len(samples) != settle + clocks:
            raise ModelError(f"{len(samples)} noise samples for {settle + clocks} clocks")
        paths["noise"] = folder / f"{name}.noise"
        samples.tofile(paths["noise"])
        command += ["--noise", str(paths["noise"])]
    for kind, wanted in (("edges", edges), ("wave", wave)):
        if wanted:
            paths[kind] = folder / f"{name}.{kind}"
            command += [f"--{kind}", str(paths[kind])]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model run {name} failed: {result.stderr.strip()}")
    if "noise" in paths:
        os.remove(paths["noise"])
    return paths


def read_table(path, min_rows=2):
    try:
        return bitstream.read_wrdata(path, min_rows)
    except bitstream.BitstreamError as error:
        raise ModelError(str(error)) from error


# DIRECT PATH
def step_reading(params, folder, clocks=352):
    """The direct-path ratio that the loop benches' regression reads on the model's own loop."""
    paths = run(params, folder, "direct_path", clocks, settle=0, dc=0.0, wave=True)
    data = read_table(paths["wave"], min_rows=100)
    period = 1.0 / params["fs"]
    time, y1, y2 = data["time"], data["y1"], data["y2"]
    rising = period * np.arange(8, clocks - 1)
    feedback = np.sign(np.interp(rising + period / 4, time, data["dac"]))
    try:
        step = bitstream.eld_step(time, y2, y1, rising, feedback, 0.45 * period)
    except bitstream.BitstreamError as error:
        raise ModelError(f"direct path: {error}") from error
    return step / (2 * CC_OVER_C2 * params["vref"])


def calibrate_direct_path(params, measured_ratio, folder):
    """Cc of the model, such that its own regression reads the transistors' ratio.

    The regression reads low by the resistor DAC's lag through OTA 2 and by the drift before
    the edge, in the model as in the circuit, so the model's Cc is the reading plus that bias.
    """
    nominal = dict(params, k0_step=CC_OVER_C2)
    bias = 1.0 - step_reading(nominal, folder)
    return dict(params, k0_step=CC_OVER_C2 * (measured_ratio + bias)), bias


# DYNAMICS
def increments(y_own, y_other, bits):
    """Per-clock increment fit: dy[k] on 1, the new bit, the old bit and the other integrator.

    y_own, y_other: samples at the comparator's decision instants; bits[k] is the register's bit
    read at instant k, so the clock from k to k+1 holds bits[k] until the rising edge and
    bits[k+1] after it.
    """
    y_own, y_other, bits = (np.asarray(a, dtype=float) for a in (y_own, y_other, bits))
    if not len(y_own) == len(y_other) == len(bits) or len(bits) < 16:
        raise ModelError("the increment fit needs equal records of at least 16 clocks")
    change = np.diff(y_own)
    design = np.column_stack((np.ones(len(change)), bits[1:], bits[:-1], y_other[:-1]))
    coefficients, _, rank, _ = np.linalg.lstsq(design, change, rcond=None)
    if rank < 4:
        raise ModelError("the bits and the other integrator cannot be separated")
    return {"new": coefficients[1], "old": coefficients[2], "other": coefficients[3]}


def dynamics(transistor, model):
    """Largest difference of the fitted loop coefficients, in % of each one's scale.

    transistor, model: {"y1": fit, "y2": fit} from increments. The bit coefficients are scaled by
    that integrator's whole DAC step a clock (new plus old, the model's), and integrator 2's
    coefficient on y1 by its own value. Integrator 1's coefficient on y2 is the resonator, a
    thousandth of the others, and stays a nuisance term of the fit.
    """
    differences = {}
    for integrator in ("y1", "y2"):
        scale = abs(model[integrator]["new"] + model[integrator]["old"])
        if scale == 0:
            raise ModelError(f"{integrator}: the model's DAC step is zero")
        for term in ("new", "old"):
            differences[f"{integrator}_{term}"] = (
                100 * abs(transistor[integrator][term] - model[integrator][term]) / scale)
    other = model["y2"]["other"]
    if other == 0:
        raise ModelError("the model's y1 coefficient of integrator 2 is zero")
    differences["y2_other"] = 100 * abs(transistor["y2"]["other"] - other) / abs(other)
    worst = max(differences, key=differences.get)
    return differences[worst], worst, differences
