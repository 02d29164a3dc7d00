"""Direct-path step of integrator 2 and register delay from the direct_path bench."""
import math
import os
import sys

import numpy as np

from bitstream import ELD_NOMINAL_V, BitstreamError, crossings, eld_step, last_release, read_wrdata, sample

MIN_KEPT = 12
MIN_FLIPPED = 12
WINDOW = 0.45
NEEDED = ("time", "v(clk)", "v(reset)", "v(bit)", "v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)", "v(vdd)")


def feedback_edges(time, clk, reset, bit, vdd):
    """Rising clock edges after reset release, with the bit that each one loads as +1 or -1."""
    half = vdd / 2
    rising = crossings(time, clk, half, falling=False)
    rising = rising[rising > last_release(time, reset, vdd)]
    if len(rising) < 3:
        raise BitstreamError(f"{len(rising)} rising clock edges after reset release")
    period = float(np.median(np.diff(rising)))

    # The last edge needs the whole step window before the run ends.
    rising = rising[rising + WINDOW * period < time[-1]]
    levels = sample(time, bit, rising + period / 4)
    if np.any(np.abs(levels - half) < 0.4 * vdd):
        raise BitstreamError("the DAC bit is not at a logic level a quarter period after an edge")
    return rising, np.where(levels > half, 1.0, -1.0), period


def register_delay(time, clk, bit, vdd, edges, bits, period):
    """Mean delay from the rising clock edge to the bit's crossing of VDD/2, over the flipped bits."""
    half = vdd / 2
    delays = []
    for index in np.nonzero(bits[1:] != bits[:-1])[0] + 1:
        edge = edges[index]
        falling = bits[index] < 0
        after = crossings(time, bit, half, falling=falling)
        after = after[(after > edge - 0.05 * period) & (after < edge + period / 4)]
        if len(after) != 1:
            raise BitstreamError(f"the bit crosses VDD/2 {len(after)} times after the edge at {edge:.4g} s")
        delays.append(after[0] - edge)
    if not delays:
        raise BitstreamError("no flipped bit to time the register")
    return float(np.mean(delays))


def measure(path):
    data = read_wrdata(path)
    missing = [name for name in NEEDED if name not in data]
    if missing:
        raise BitstreamError(f"{path}: missing vectors {', '.join(missing)}")
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    edges, bits, period = feedback_edges(time, data["v(clk)"], data["v(reset)"], data["v(bit)"], vdd)

    pairs = bits[1:] == bits[:-1]
    kept = int(np.count_nonzero(pairs))
    flipped = len(pairs) - kept
    if kept < MIN_KEPT or flipped < MIN_FLIPPED:
        raise BitstreamError(f"{kept} kept and {flipped} flipped bits, {MIN_KEPT} of each needed")

    y1 = data["v(o1p)"] - data["v(o1n)"]
    y2 = data["v(o2p)"] - data["v(o2n)"]
    step = eld_step(time, y2, y1, edges, bits, WINDOW * period)

    # y2 where the fit reads it, just before each edge and at the end of its window
    read = sample(time, y2, np.concatenate((edges - WINDOW * period / 40, edges + WINDOW * period)))
    return {
        "step_ratio": step / ELD_NOMINAL_V,
        "step_v": step,
        "t_reg_ns": register_delay(time, data["v(clk)"], data["v(bit)"], vdd, edges, bits, period) * 1e9,
        "y2_peak_v": float(np.max(np.abs(read))),
        "kept_bits": kept,
        "flipped_bits": flipped,
    }


def main(argv):
    if len(argv) > 2:
        print("usage: direct_path.py [WRDATA]  (relative to $SIGNOFF_DIR where that is set)", file=sys.stderr)
        return 2
    name = argv[1] if len(argv) == 2 else "direct_path.txt"
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), name)
    try:
        figures = measure(path)
    except BitstreamError as error:
        print(f"direct_path: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"direct_path: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
