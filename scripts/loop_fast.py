"""loop_fast: the transistor modulator in the fast range at a DC input, and the model beside it."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import bitstream
import model

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop_fast.sp"
FAST_CLOCK_HZ = 12.288e6
DEFAULT_CODE = 7


def transistor_run(folder):
    """Runs benches/loop_fast.sp on this corner's models and cells; ngspice's output passes through."""
    lines = DECK.read_text().splitlines()
    deck = [lines[0], f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    deck += [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    sys.stdout.flush()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=sys.stdout,
                            stderr=subprocess.STDOUT)
    return result.returncode == 0


def decision_samples(data, edges):
    y1 = data["v(xmod.o1p)"] - data["v(xmod.o1n)"]
    y2 = data["v(xmod.o2p)"] - data["v(xmod.o2n)"]
    time = data["time"]
    return np.interp(edges, time, y1), np.interp(edges, time, y2)


def model_beside(data, transistor_mean, folder):
    """The model at the same input, code and clocks; returns the model's figures."""
    import characterise

    params = characterise.characterise(1, DEFAULT_CODE, dc_only=True)
    params["fs"] = FAST_CLOCK_HZ
    measured = params["k0_step"] / model.CC_OVER_C2
    params, _ = model.calibrate_direct_path(params, measured, folder)

    vdd = float(np.median(data["v(vdd)"]))
    edges, bits = bitstream.bits_after_reset(data["time"], data["v(clk)"], data["v(dout)"],
                                             data["v(xmod.reset)"], vdd)
    dc_input = float(data["v(dcin)"][0])
    paths = model.run(params, folder, "beside", len(bits), settle=0, dc=dc_input * params["vref"],
                      edges=True)
    record = model.read_table(paths["edges"], min_rows=len(bits))
    model_bits = np.where(record["bit"] > 0.5, 1.0, -1.0)
    model_mean = bitstream.triangular_mean(model_bits)

    # DYNAMICS OVER THE MEAN'S 256 CLOCKS
    window = slice(bitstream.SETTLE_CLOCKS, bitstream.SETTLE_CLOCKS + bitstream.MEAN_BITS + 1)
    y1, y2 = decision_samples(data, edges)
    fits = {}
    for side, (first, second, read) in {
        "transistor": (y1, y2, bits),
        "model": (record["y1"], record["y2"], model_bits),
    }.items():
        fits[side] = {"y1": model.increments(first[window], second[window], read[window]),
                      "y2": model.increments(second[window], first[window], read[window])}
    worst, _, differences = model.dynamics(fits["transistor"], fits["model"])
    for side in fits:
        for integrator, fit in fits[side].items():
            print(f"loop_fast: {side} {integrator} increments, new bit {fit['new']:+.5f}, "
                  f"old bit {fit['old']:+.5f}, other integrator {fit['other']:+.5f}")
    print(f"loop_fast: coefficient differences in %: "
          + ", ".join(f"{name} {value:.2f}" for name, value in differences.items()))
    return {
        "model_mean": model_mean,
        "model_diff_pct": abs(model_mean - transistor_mean) * 100,
        "model_dynamics_pct": worst,
        "model_step_ratio": measured,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not transistor_run(folder):
        print("loop_fast: the transistor run failed", file=sys.stderr)
        return 1
    path = str(folder / "loop.txt")
    try:
        data = bitstream.read_wrdata(path)
        figures = bitstream.measure(path, data)
    except bitstream.BitstreamError as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()

    # A mismatch sample has no model beside it. A failure on the model side leaves its figures
    # out, so only its own rows fail and the transistor figures above still stand.
    if os.environ.get("SIGNOFF_SEED"):
        return 0
    try:
        beside = model_beside(data, figures["mean"], folder / "model")
    except Exception as error:
        print(f"loop_fast: no model figures: {type(error).__name__}: {error}", file=sys.stderr)
        return 0
    for name, value in beside.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
