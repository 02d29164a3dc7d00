import argparse
import json
import math
import os
import resource
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

# Every worker keeps numpy's BLAS to one thread, so that --jobs is the count of busy threads.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

import bitstream  # noqa: E402
import model  # noqa: E402
import spectrum  # noqa: E402

# RECORDS
RECORD_CLOCKS = 2 ** 18
SETTLE_CLOCKS = 1024
TONE_HZ = 20e3
AMPLITUDE_DBFS = -3.0
SEEDS = (1, 2, 3, 4)
DITHER_V2 = 1e-14                # variance a clock, V^2
RANGES = {"slow": (3.072e6, 24e3), "fast": (12.288e6, 96e3)}

# DYNAMICS
DYNAMICS_CLOCK_HZ = 12.288e6
DC_INPUTS = (-0.5, 0.0, 0.5)     # of full scale
TAIL_CLOCKS = 8
COSTS_DB = (0.3, 1.0)


@dataclass(frozen=True)
class Term:
    name: str
    unit: str
    nominal: float                 # the value that leaves the ideal loop
    values: tuple
    scaled: tuple = ()             # parameters multiplied by the value
    target: str = ""               # or the parameter set to the value times scale
    scale: float = 1.0
    fixed: dict = field(default_factory=dict)  # set with the target, off nominal


TERMS = {term.name: term for term in (
    Term("k0_step", "x", 1.0, (0.6, 0.8, 0.9, 0.95, 1.05, 1.1, 1.2, 1.4), scaled=("k0_step",)),
    Term("r_dac1", "x", 1.0, (0.9, 0.95, 1.05, 1.1), scaled=("r_dac1",)),
    Term("r_dac2", "x", 1.0, (0.9, 0.95, 1.05, 1.1), scaled=("r_dac2",)),
    Term("r2", "x", 1.0, (0.9, 0.95, 1.05, 1.1), scaled=("r2",)),
    Term("rc", "x", 1.0, (0.95, 0.98, 1.02, 1.05), scaled=("c1", "c2")),
    Term("t_reg", "ns", 0.0, (0.5, 1.0, 2.0, 4.0), target="t_reg", scale=1e-9),
    Term("fc_2", "MHz", math.inf, (150.0, 100.0, 70.0, 50.0, 30.0), target="fc_2", scale=1e6,
         fixed={"a0_2": 1000.0}),
    Term("fc_1", "MHz", math.inf, (40.0, 25.0, 17.0, 10.0), target="fc_1", scale=1e6,
         fixed={"a0_1": 3000.0}),
)}


class SensitivityError(Exception):
    pass


def perturbed(params, term, value):
    """params with one loop term moved to value; the nominal value returns them unchanged."""
    result = dict(params)
    if value == term.nominal:
        return result
    for key in term.scaled:
        result[key] = params[key] * value
    if term.target:
        result[term.target] = value * term.scale
        result.update(term.fixed)
    return result


def applied_delay(params):
    """The extra delay that the driver applies, t_reg rounded to its sub-step grid."""
    step = 1.0 / (params["fs"] * model.steps_for(params["fs"]))
    return math.floor(params["t_reg"] / step + 0.5) * step


# SNDR RECORDS
def record(job):
    """One SNDR record of a term at a value: (term, value, range, tone bin, seed, folder)."""
    name, value, range_name, tone_bin, seed, folder = job
    fs, band = RANGES[range_name]
    params = model.ideal(fs)
    if name:
        params = perturbed(params, TERMS[name], value)
    amplitude = params["vref"] * 10 ** (AMPLITUDE_DBFS / 20)
    count = SETTLE_CLOCKS + RECORD_CLOCKS
    dither = spectrum.noise_sequence(2 * DITHER_V2 / fs, 0.0, fs, count, seed * 100003 + tone_bin)
    label = f"{name or 'nominal'}_{value:g}_{range_name}_{tone_bin}_{seed}"
    paths = model.run(params, folder, label, RECORD_CLOCKS, settle=SETTLE_CLOCKS,
                      tone_amp=amplitude, tone_hz=tone_bin * fs / RECORD_CLOCKS, noise=dither)
    bits = spectrum.read_bits(paths["bits"], RECORD_CLOCKS)
    for path in (paths["bits"], paths["params"]):
        os.remove(path)
    return spectrum.measure(bits, fs, band, tone_bin)


def record_jobs(name, value, range_name, seeds, folder):
    fs, _ = RANGES[range_name]
    return [(name, value, range_name, tone_bin, seed, str(folder))
            for tone_bin in spectrum.prime_bins(TONE_HZ, fs, RECORD_CLOCKS, 2) for seed in seeds]


def summary(results):
    low, high = spectrum.spread(results)
    return {"sndr_db": spectrum.averaged_sndr(results), "low_db": low, "high_db": high,
            "sd_db": statistics.stdev(result.sndr_db for result in results),
            "records": [(result.signal_power, result.noise_power, result.sndr_db) for result in results]}


# DYNAMICS
def loop_fits(job):
    """Increment fits of both integrators from reset at a DC input: (term, value, input, folder).

    The window and the decision-instant samples are those that loop_fast takes on both sides.
    """
    name, value, dc_input, folder = job
    params = model.ideal(DYNAMICS_CLOCK_HZ)
    if name:
        params = perturbed(params, TERMS[name], value)
    clocks = bitstream.SETTLE_CLOCKS + bitstream.MEAN_BITS + TAIL_CLOCKS
    label = f"dynamics_{name or 'nominal'}_{value:g}_{dc_input:+g}"
    paths = model.run(params, folder, label, clocks, settle=0, dc=dc_input * params["vref"],
                      edges=True)
    data = model.read_table(paths["edges"], min_rows=clocks)
    for path in (paths["edges"], paths["bits"], paths["params"]):
        os.remove(path)
    bits = np.where(data["bit"] > 0.5, 1.0, -1.0)
    window = slice(bitstream.SETTLE_CLOCKS, bitstream.SETTLE_CLOCKS + bitstream.MEAN_BITS + 1)
    y1, y2, bits = data["y1"][window], data["y2"][window], bits[window]
    return {"y1": model.increments(y1, y2, bits), "y2": model.increments(y2, y1, bits)}


def worst_input(figures):
    """The input with the largest dynamics figure, from {input: (percent, coefficient)}."""
    if not figures:
        raise SensitivityError("no inputs to compare")
    dc_input = max(figures, key=lambda key: figures[key][0])
    percent, coefficient = figures[dc_input]
    return {"percent": percent, "coefficient": coefficient, "input": dc_input}


def dynamics_against(nominal_fits, perturbed_fits):
    """Worst dynamics figure over the inputs, the perturbed loop taken as the transistors."""
    figures = {}
    for dc_input, fits in perturbed_fits.items():
        percent, coefficient, _ = model.dynamics(fits, nominal_fits[dc_input])
        figures[dc_input] = (percent, coefficient)
    return worst_input(figures)


# COST OF A CHANGE
def sides(term, rows):
    """The term's rows split below and above nominal, each nearest first."""
    below = sorted((row for row in rows if row["value"] < term.nominal), key=lambda row: -row["value"])
    above = sorted((row for row in rows if row["value"] > term.nominal), key=lambda row: row["value"])
    return {"below": below, "above": above}


def loss_slopes(nominal_sndr, split):
    """SNDR loss in dB per % of dynamics figure on each side of nominal, with its standard error.

    split: {side: [(sndr, figure), ...]}. One line a side through a shared intercept is fitted to
    the nominal and every point, because the nominal's own figure is as noisy as any point's.
    """
    names = [side for side in split if split[side]]
    sndr, design = [nominal_sndr], [[1.0] + [0.0] * len(names)]
    for column, side in enumerate(names):
        for value, figure in split[side]:
            sndr.append(value)
            design.append([1.0] + [figure if index == column else 0.0 for index in range(len(names))])
    sndr, design = np.array(sndr), np.array(design)
    if len(sndr) <= design.shape[1]:
        raise SensitivityError("too few points for a slope on each side")
    coefficients, _, rank, _ = np.linalg.lstsq(design, sndr, rcond=None)
    if rank < design.shape[1]:
        raise SensitivityError("a side has no dynamics figure off zero")
    residual = sndr - design @ coefficients
    variance = float(residual @ residual) / (len(sndr) - design.shape[1])
    errors = np.sqrt(variance * np.diag(np.linalg.inv(design.T @ design)))
    return {side: {"slope": -coefficients[column + 1], "error": errors[column + 1],
                   "largest": max(figure for _, figure in split[side])}
            for column, side in enumerate(names)}


def figure_at_cost(slope, cost):
    """Dynamics figure at which the fitted loss reaches cost; None where the change gains SNDR."""
    return cost / slope if slope > 0 else None


# STUDY
def study(term_names, range_names, seeds, folder, jobs):
    folder = Path(folder)
    record_folder, dynamics_folder = folder / "records", folder / "dynamics"
    points = [(None, 1.0)] + [(name, value) for name in term_names for value in TERMS[name].values]

    work = []
    for name, value in points:
        for range_name in range_names:
            work += record_jobs(name, value, range_name, seeds, record_folder)
    fit_work = [(name, value, dc_input, str(dynamics_folder)) for name, value in points
                for dc_input in DC_INPUTS]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        fits = list(pool.map(loop_fits, fit_work))
        measurements = list(pool.map(record, work, chunksize=1))

    by_point = {}
    for job, measurement in zip(work, measurements):
        by_point.setdefault((job[0], job[1], job[2]), []).append(measurement)
    fitted = {}
    for job, fit in zip(fit_work, fits):
        fitted.setdefault((job[0], job[1]), {})[job[2]] = fit

    nominal = {range_name: summary(by_point[(None, 1.0, range_name)]) for range_name in range_names}
    rows = []
    for name, value in points[1:]:
        row = {"term": name, "value": value,
               "dynamics": dynamics_against(fitted[(None, 1.0)], fitted[(name, value)])}
        for range_name in range_names:
            row[range_name] = summary(by_point[(name, value, range_name)])
        if name == "t_reg":
            row["applied_ns"] = {range_name: 1e9 * applied_delay(
                perturbed(model.ideal(RANGES[range_name][0]), TERMS[name], value))
                for range_name in range_names}
        rows.append(row)

    costs = []
    for name in term_names:
        split = sides(TERMS[name], [row for row in rows if row["term"] == name])
        for range_name in range_names:
            slopes = loss_slopes(nominal[range_name]["sndr_db"], {
                side: [(row[range_name]["sndr_db"], row["dynamics"]["percent"]) for row in side_rows]
                for side, side_rows in split.items()})
            for side, fit in slopes.items():
                fit.update({"term": name, "range": range_name, "side": side})
                for cost in COSTS_DB:
                    fit[f"at_{cost:g}_db"] = figure_at_cost(fit["slope"], cost)
                costs.append(fit)
    return {"nominal": nominal, "nominal_fits": fitted[(None, 1.0)], "rows": rows, "costs": costs}


# REPORT
def value_label(term, value):
    return f"{value:g} {term.unit}" if term.unit != "x" else f"{value:g}"


def tables(result, range_names):
    lines = []
    header = f"{'term':8} {'value':>8}"
    for range_name in range_names:
        header += f" | {range_name + ' SNDR':>10} {'low':>6} {'high':>6} {'sd':>5}"
    header += f" | {'dynamics %':>10} {'coefficient':>11} {'input':>5}"
    lines += [header, "-" * len(header)]

    line = f"{'nominal':8} {'':>8}"
    for range_name in range_names:
        figures = result["nominal"][range_name]
        line += (f" | {figures['sndr_db']:10.2f} {figures['low_db']:6.2f} {figures['high_db']:6.2f}"
                 f" {figures['sd_db']:5.2f}")
    lines.append(line + f" | {0.0:10.2f} {'':>11} {'':>5}")
    for row in result["rows"]:
        term = TERMS[row["term"]]
        line = f"{term.name:8} {value_label(term, row['value']):>8}"
        for range_name in range_names:
            figures = row[range_name]
            line += (f" | {figures['sndr_db']:10.2f} {figures['low_db']:6.2f} {figures['high_db']:6.2f}"
                     f" {figures['sd_db']:5.2f}")
        dynamics = row["dynamics"]
        line += f" | {dynamics['percent']:10.2f} {dynamics['coefficient']:>11} {dynamics['input']:+5.1f}"
        lines.append(line)

    delays = [row for row in result["rows"] if "applied_ns" in row]
    if delays:
        lines += ["", "t_reg as applied on the sub-step grid, ns:"]
        for row in delays:
            lines.append(f"  {row['value']:g} ns: " + ", ".join(
                f"{range_name} {delay:.2f}" for range_name, delay in row["applied_ns"].items()))

    lines += ["", "SNDR loss against the dynamics figure, fitted a side ('>' past the largest swept figure):"]
    header = (f"{'term':8} {'range':>5} {'side':>6} {'dB per %':>8} {'error':>6} {'largest %':>9}"
              + "".join(f" {format(cost, 'g') + ' dB at %':>10}" for cost in COSTS_DB))
    lines += [header, "-" * len(header)]
    for fit in result["costs"]:
        line = (f"{fit['term']:8} {fit['range']:>5} {fit['side']:>6} {fit['slope']:8.3f} {fit['error']:6.3f}"
                f" {fit['largest']:9.2f}")
        for cost in COSTS_DB:
            figure = fit[f"at_{cost:g}_db"]
            if figure is None:
                text = "gain"
            elif figure > fit["largest"]:
                text = f">{fit['largest']:.1f}"
            else:
                text = f"{figure:.2f}"
            line += f" {text:>10}"
        lines.append(line)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True, help="folder for the runs and the tables")
    parser.add_argument("--jobs", type=int, default=1, help="model runs at once")
    parser.add_argument("--terms", nargs="+", choices=list(TERMS), default=list(TERMS))
    parser.add_argument("--ranges", nargs="+", choices=list(RANGES), default=list(RANGES))
    parser.add_argument("--seeds", nargs="+", type=int, default=list(SEEDS), help="per tone bin")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    result = study(args.terms, args.ranges, args.seeds, folder, args.jobs)
    (folder / "sensitivity.json").write_text(json.dumps(result, indent=1, default=float) + "\n")
    text = tables(result, args.ranges)
    (folder / "sensitivity.txt").write_text(text + "\n")
    print(text)

    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"\nsensitivity: {cpu / 60:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SensitivityError, model.ModelError, spectrum.SpectrumError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        sys.exit(1)
