"""Bitstream measurements of a modulator transient: DC mean, supply current, ELD step and reset state."""
import math
import os
import sys

import numpy as np

SETTLE_CLOCKS = 64
MEAN_BITS = 256
FULL_SCALE_MV = 600.0
ELD_NOMINAL_V = 2 * 0.1085 * 0.6


class BitstreamError(Exception):
    pass


def read_wrdata(path, min_rows=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BitstreamError(f"cannot read {path}: {error}") from error
    if len(header) < 2:
        raise BitstreamError(f"{path}: no vector names in the first line")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise BitstreamError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < min_rows:
        raise BitstreamError(f"{path}: {len(rows)} rows do not match {len(header)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BitstreamError(f"{path}: the scale is not increasing or a value is not finite")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossings(time, wave, level, falling):
    """Interpolated times where wave crosses level in one direction."""
    above = wave > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def sample(time, wave, at):
    return np.interp(at, time, wave)


def last_release(time, reset, vdd):
    """Time at which reset falls for the last time."""
    releases = crossings(time, reset, vdd / 2, falling=True)
    if len(releases) == 0:
        raise BitstreamError("reset never released")
    return releases[-1]


def bits_after_reset(time, clk, dout, reset, vdd):
    """Bits read on the falling clock edges after reset falls, as +1 and -1."""
    half = vdd / 2
    edges = crossings(time, clk, half, falling=True)
    edges = edges[edges > last_release(time, reset, vdd)]
    levels = sample(time, dout, edges)
    undecided = np.abs(levels - half) > 0.4 * vdd
    if not np.all(undecided):
        bad = int(np.count_nonzero(~undecided))
        raise BitstreamError(f"{bad} bits are not at a logic level when read")
    return edges, np.where(levels > half, 1.0, -1.0)


def triangular_mean(bits, settle=SETTLE_CLOCKS, count=MEAN_BITS):
    """Triangular-weighted mean of count bits after settle clocks, in units of full scale."""
    bits = np.asarray(bits, dtype=float)
    if len(bits) < settle + count:
        raise BitstreamError(f"{len(bits)} bits, {settle + count} needed")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise BitstreamError("bits must be +1 or -1")
    window = bits[settle:settle + count]
    k = np.arange(count)
    weight = 1.0 - np.abs(k - (count - 1) / 2) / (count / 2)
    return float(np.sum(weight * window) / np.sum(weight))


def average_current(time, current, start, stop):
    """Average of a current over [start, stop], by the trapezoid rule on the simulator's steps."""
    if not start < stop <= time[-1]:
        raise BitstreamError("current window lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.trapezoid(i, t) / (stop - start))


def eld_step(time, y2, y1, edges, bits, window):
    """Step of integrator 2 at the feedback edge, positive when a one steps y2 down.

    Across each rising edge y2 moves by a drift that follows the new bit (the resistor
    DAC) and integrator 1's output, plus the direct-path step, which follows the change
    of the bit. A least-squares fit on the new bit, the old bit and y1 separates them,
    since the step alone depends on the old bit.
    """
    before = sample(time, y2, edges - window / 40)
    after = sample(time, y2, edges + window)
    change = (after - before)[1:]
    old, new = bits[:-1], bits[1:]
    drive = sample(time, y1, edges)[1:]
    kept = int(np.count_nonzero(old == new))
    flipped = len(new) - kept
    if kept < 8 or flipped < 8:
        raise BitstreamError(f"{kept} kept and {flipped} flipped bits, 8 of each needed for the step")
    design = np.column_stack((np.ones_like(new), new, old, drive))
    coefficients, _, rank, _ = np.linalg.lstsq(design, change, rcond=None)
    if rank < 4:
        raise BitstreamError("the bit pattern cannot separate the step from the drift")
    return float(2 * coefficients[2])


def reset_state(time, reset, vdd, outputs, references):
    """Each integrator's differential output and common-mode error at the last reset release.

    They are read at the last time point at which reset is still asserted.
    outputs: (outp, outn) of each integrator; references: its VCM node. Values are magnitudes in V.
    """
    release = last_release(time, reset, vdd)
    held = np.nonzero((time < release) & (reset > vdd / 2))[0]
    last = held[-1]
    state = []
    for (outp, outn), vcm in zip(outputs, references):
        high, low = outp[last], outn[last]
        state.append((abs(high - low), abs((high + low) / 2 - vcm[last])))
    return state


def measure(path, data=None):
    """Figures of one loop run; data, where given, is the run's wrdata already read from path."""
    if data is None:
        data = read_wrdata(path)
    needed = ("time", "v(clk)", "v(dout)", "v(xmod.reset)", "v(dcin)", "v(vdd)", "i(vdd_sense)",
              "v(xmod.o1p)", "v(xmod.o1n)", "v(xmod.o2p)", "v(xmod.o2n)", "v(xmod.bit)",
              "v(xmod.vcm1)", "v(xmod.vcm2)")
    missing = [name for name in needed if name not in data]
    if missing:
        raise BitstreamError(f"{path}: missing vectors {', '.join(missing)}")
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    dc_input = float(data["v(dcin)"][0])
    edges, bits = bits_after_reset(time, data["v(clk)"], data["v(dout)"], data["v(xmod.reset)"], vdd)
    mean = triangular_mean(bits)
    period = float(np.median(np.diff(edges)))

    first = edges[SETTLE_CLOCKS]
    last = edges[SETTLE_CLOCKS + MEAN_BITS - 1]
    supply = average_current(time, data["i(vdd_sense)"], first, last)

    rising = crossings(time, data["v(clk)"], vdd / 2, falling=False)
    rising = rising[(rising > edges[8]) & (rising < last)]
    feedback = np.where(sample(time, data["v(xmod.bit)"], rising + period / 4) > vdd / 2, 1.0, -1.0)
    figures = {
        "mean": mean,
        "mean_error_pct": abs(mean - dc_input) * 100,
        "offset_mv": (mean - dc_input) * FULL_SCALE_MV,
        "supply_ma": supply * 1e3,
        "bits_read": len(bits),
    }

    integrators = reset_state(
        time, data["v(xmod.reset)"], vdd,
        [(data["v(xmod.o1p)"], data["v(xmod.o1n)"]), (data["v(xmod.o2p)"], data["v(xmod.o2n)"])],
        [data["v(xmod.vcm1)"], data["v(xmod.vcm2)"]])
    for index, (differential, common) in enumerate(integrators, start=1):
        figures[f"reset_y{index}_mv"] = differential * 1e3
        figures[f"reset_cm{index}_mv"] = common * 1e3

    # A stream with too few kept or flipped bits leaves the step unmeasured, and its row then fails
    # as not measured. The DC figures of the same run still stand. The step is read just before
    # the comparator decides, half a period after the DAC edge.
    y1 = data["v(xmod.o1p)"] - data["v(xmod.o1n)"]
    y2 = data["v(xmod.o2p)"] - data["v(xmod.o2n)"]
    try:
        step = eld_step(time, y2, y1, rising, feedback, 0.45 * period)
    except BitstreamError as error:
        print(f"bitstream: no ELD step: {error}", file=sys.stderr)
    else:
        figures["eld_step_v"] = step
        figures["eld_step_ratio"] = step / ELD_NOMINAL_V
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: bitstream.py WRDATA  (relative to $SIGNOFF_DIR where that is set)", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), argv[1])
    try:
        figures = measure(path)
    except BitstreamError as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"bitstream: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
