"""Block characterisation of godelta at one corner, for the behavioural model."""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

import direct_path
import loopgain
import noise_split
from bitstream import BitstreamError, crossings, read_wrdata, sample

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

# LOOP LEVELS
VG1_V = 0.333
VG2_V = 0.37
CM1_V = 0.4
CM2_V = 0.6
INPUT_CM_V = 0.3
RESONATOR_CM_V = 0.6
INPUT_SWING_V = 0.15          # a side
Y1_SWING_V = 0.3              # differential, at -3 dBFS
Y2_SWING_V = 0.35

# DESIGN VALUES
CLOCK_HZ = {0: 3.072e6, 1: 12.288e6}
NOMINAL_C1_F = {0: 23.8e-12, 1: 5.95e-12}
NOMINAL_C2_F = {0: 6.5e-12, 1: 1.63e-12}
NOMINAL_RC1_S = 1 / (0.6 * 0.22787 * 3.072e6)
TRIM_TARGET = 0.98
STEP_NOMINAL = 0.1085
CODES = range(16)
DEFAULT_CODE = 7
RANGE_FREE = ("r_in", "r_dac1", "r_t", "r2", "r_dac2", "i_dac1_offset", "i_dac2_offset",
              "a0_1", "vos_1", "half_gain_1", "swing_1", "a0_2", "vos_2", "half_gain_2", "swing_2",
              "vos_cmp")

# MEASUREMENT SETTINGS
BANK_FREQUENCY_HZ = 10e3
BANK_FLATNESS = 0.01
LOOP_SWEEP = "ac dec 10 100k 1g"
NOISE_BANDS = {0: noise_split.BANDS["slow"], 1: noise_split.BANDS["fast"]}
NOISE_FIT_TOLERANCE = 0.03
COMPARATOR_RAMP_V = 2e-3
COMPARATOR_DECISIONS = 12     # each way

# Each figure must fall in its range, or the run that made it is taken as failed.
SANE = {
    "r_in": (60e3, 150e3),
    "r_dac1": (60e3, 150e3),
    "r_t": (4e6, 14e6),
    "r2": (60e3, 150e3),
    "r_dac2": (130e3, 320e3),
    "a0_1": (100.0, 1e6),
    "a0_2": (100.0, 1e6),
    "vos_1": (-0.02, 0.02),
    "vos_2": (-0.02, 0.02),
    "swing_1": (0.1, 2.6),
    "swing_2": (0.1, 2.6),
    "half_gain_1": (0.05, 2.6),
    "half_gain_2": (0.05, 2.6),
    "fc_1": (1e6, 1e9),
    "fc_2": (1e6, 1e9),
    "vos_cmp": (-0.9 * COMPARATOR_RAMP_V, 0.9 * COMPARATOR_RAMP_V),
    "k0_step": (0.01, 0.5),
    "t_reg": (0.02e-9, 5e-9),
    "noise_white": (1e-17, 1e-12),
    "noise_flicker": (0.0, 1e-7),
    "trim_r_in": (60e3, 150e3),
    "trim_rc_ratio": (0.5, 2.0),
}
ERROR_LINE = re.compile(r"^\s*(error|.*timestep too small|.*no such command|.*undefined parameter"
                        r"|.*measure.*fail|.*simulation\(s\) aborted)", re.IGNORECASE)


class CharacteriseError(Exception):
    pass


# CORNER
def corner():
    """The run folder, the corner's header and cells, and the header's supply and reference."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"{', '.join(missing)} not set")
    header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
    try:
        with open(header) as handle:
            text = handle.read()
    except OSError as error:
        raise CharacteriseError(f"cannot read the corner's header: {error}") from error
    levels = {}
    for name in ("vdd", "vref"):
        found = re.findall(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise CharacteriseError(f"{header}: no single .param {name}")
        levels[name] = float(found[0])
    return {
        "folder": os.path.abspath(os.environ["SIGNOFF_DIR"]),
        "header": header,
        "netlist": os.path.abspath(os.environ["SIGNOFF_NETLIST"]),
        **levels,
    }


def trim_bits(code):
    if code not in CODES:
        raise CharacteriseError(f"trim code {code} is not 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def trim_sources(code):
    return "\n".join(f"Vt{bit} t{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(trim_bits(code)))


def set_trim(text, code, where):
    """Replace a deck's four trim sources (Vt0 t0 0 ... to Vt3) by those of a code."""
    sources = trim_sources(code).splitlines()
    text, count = re.subn(r"^Vt([0-3]) t\1 0 .*$", lambda match: sources[int(match.group(1))], text,
                          flags=re.MULTILINE)
    if count != 4:
        raise CharacteriseError(f"{where}: {count} trim sources found, 4 expected")
    return text


def set_param(text, name, value, where):
    text, count = re.subn(rf"^\.param\s+{name}\s*=.*$", f".param {name}={value}", text, flags=re.MULTILINE)
    if count != 1:
        raise CharacteriseError(f"{where}: {count} lines of .param {name}, 1 expected")
    return text


def bench_text(name):
    try:
        with open(os.path.join(BENCHES, name)) as handle:
            return handle.read()
    except OSError as error:
        raise CharacteriseError(f"cannot read bench {name}: {error}") from error


def split_title(text):
    title, _, body = text.partition("\n")
    return title, body


# NGSPICE
def run_deck(name, title, body):
    """Write a deck into its own folder of the run, run ngspice once and pass its output through."""
    setting = corner()
    folder = os.path.join(setting["folder"], name)
    os.makedirs(folder, exist_ok=True)
    if "$ROOT" in body:
        raise CharacteriseError(f"{name}: the deck still includes a project path")
    deck = (f"{title}\n.include \"{setting['header']}\"\n.include \"{setting['netlist']}\"\n"
            f"{body.strip()}\n")
    if not deck.rstrip().lower().endswith(".end"):
        deck += ".end\n"
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise CharacteriseError(f"{name}: cannot run ngspice: {error}") from error
    sys.stdout.write(result.stdout)
    sys.stdout.flush()
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise CharacteriseError(f"{name}: ngspice exited with {result.returncode}")
    for line in result.stdout.splitlines():
        if ERROR_LINE.match(line):
            raise CharacteriseError(f"{name}: ngspice reported: {line.strip()}")
    return folder


def results(folder, name, wanted, min_rows=1):
    """Real columns of a wrdata file, by name."""
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise CharacteriseError(f"{path}: missing, the deck stopped before writing it")
    try:
        data = read_wrdata(path, min_rows=min_rows)
    except BitstreamError as error:
        raise CharacteriseError(str(error)) from error
    missing = [column for column in wanted if column not in data]
    if missing:
        raise CharacteriseError(f"{path}: missing vectors {', '.join(missing)}")
    return data


def ac_results(folder, name, wanted):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise CharacteriseError(f"{path}: missing, the deck stopped before writing it")
    try:
        return loopgain.read_ac(path, wanted)
    except loopgain.LoopGainError as error:
        raise CharacteriseError(str(error)) from error


def checked(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise CharacteriseError(f"{name} is not finite")
        if name in SANE:
            low, high = SANE[name]
            if not low <= value <= high:
                raise CharacteriseError(f"{name} = {value:.4g} lies outside {low:.4g} to {high:.4g}")
    return figures


# ARITHMETIC
def chord(x, y, low, high):
    """Chord slope (y(high) - y(low)) / (high - low) of a tabulated y(x), x in any monotonic order."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise CharacteriseError("the swept quantity repeats a value")
    if not x[0] <= low < high <= x[-1]:
        raise CharacteriseError(f"the sweep covers {x[0]:.4g} to {x[-1]:.4g}, not {low:.4g} to {high:.4g}")
    return float((np.interp(high, x, y) - np.interp(low, x, y)) / (high - low))


def chord_resistance(voltage, current, low, high):
    """Chord resistance dV/dI between two voltages of a tabulated current."""
    slope = chord(voltage, current, low, high)
    if slope == 0:
        raise CharacteriseError("the current does not move with the voltage")
    return 1.0 / slope


def capacitance(frequency, current, drive=1.0):
    """Capacitance from the AC current through it at a drive of `drive` volts."""
    current = np.asarray(current)
    frequency = np.asarray(frequency, dtype=float)
    if np.any(np.abs(current.real) > 0.1 * np.abs(current.imag)):
        raise CharacteriseError("the bank's current is not that of a capacitor (phase under 84 degrees)")
    return current.imag / (2 * math.pi * frequency * drive)


def bank_value(frequency, current, drive=1.0):
    """C at BANK_FREQUENCY_HZ, refused unless flat within BANK_FLATNESS over the slow band."""
    values = capacitance(frequency, current, drive)
    band = (frequency >= 1e3) & (frequency <= 24e3)
    if np.count_nonzero(band) < 2 or not frequency[0] <= BANK_FREQUENCY_HZ <= frequency[-1]:
        raise CharacteriseError("the AC run does not cover the band")
    spread = np.ptp(values[band]) / np.mean(values[band])
    if spread > BANK_FLATNESS:
        raise CharacteriseError(f"the bank's capacitance moves by {100 * spread:.2g}% over the band")
    return float(np.interp(math.log10(BANK_FREQUENCY_HZ), np.log10(frequency), values))


def amplifier(vg, y):
    """DC gain at the centre, offset, and the outputs where the gain has fallen to a half and a tenth.

    vg: the differential drive at the virtual ground, increasing; y: the differential output of
    y = -A(vg + vos). Each level is the smaller of the two sides' magnitudes. The half-gain level
    sets the model's gain compression and the tenth-gain level its clip, past which the OTA no
    longer holds its virtual ground.
    """
    vg, y = np.asarray(vg, dtype=float), np.asarray(y, dtype=float)
    if len(vg) < 20 or np.any(np.diff(vg) <= 0):
        raise CharacteriseError("the transfer sweep is too short or not increasing")
    if np.any(np.diff(y) >= 0):
        raise CharacteriseError("the output does not fall monotonically with the virtual ground")
    if not y[0] > 0 > y[-1]:
        raise CharacteriseError("the output does not cross zero inside the sweep")
    middle = (y[1:] + y[:-1]) / 2
    gain = -np.diff(y) / np.diff(vg)
    # A parabola through the six slopes nearest the centre, which a straight line between the two
    # nearest would undercut by the curvature.
    nearest = np.argsort(np.abs(middle))[:6]
    a0 = float(np.polyval(np.polyfit(middle[nearest], gain[nearest], 2), 0.0))
    vos = -float(np.interp(0.0, y[::-1], vg[::-1]))
    levels = []
    for fraction in (0.5, 0.1):
        sides = []
        for side in (middle > 0, middle < 0):
            level, slope = np.abs(middle[side]), gain[side]
            order = np.argsort(level)
            level, slope = level[order], slope[order]
            below = np.nonzero(slope < fraction * a0)[0]
            if len(below) == 0 or below[0] == 0:
                raise CharacteriseError(
                    f"the sweep does not reach {fraction:g} of the centre gain on both sides")
            k = below[0]
            weight = (slope[k - 1] - fraction * a0) / (slope[k - 1] - slope[k])
            sides.append(level[k - 1] + weight * (level[k] - level[k - 1]))
        levels.append(float(min(sides)))
    return a0, vos, levels[0], levels[1]


def noise_fit(frequency, density, low, high):
    """Least-squares fit of white + flicker / f to the squared density within [low, high].

    Each point's error is taken relative to the spectrum there. The fit is refused where its
    band power misses the spectrum's own by more than NOISE_FIT_TOLERANCE.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 8:
        raise CharacteriseError(f"fewer than 8 spectrum points between {low:g} and {high:g} Hz")
    f, power = frequency[inside], density[inside] ** 2
    if np.any(power <= 0):
        raise CharacteriseError("the noise spectrum has a point at or below zero")
    design = np.column_stack((1 / power, 1 / (f * power)))
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    try:
        measured = noise_split.band_power(list(frequency), list(density), low, high)
    except ValueError as error:
        raise CharacteriseError(str(error)) from error
    fitted = white * (high - low) + flicker * math.log(high / low)
    if abs(fitted / measured - 1) > NOISE_FIT_TOLERANCE:
        raise CharacteriseError(f"the noise fit gives {fitted:.4g} V2 in the band against {measured:.4g} V2")
    return float(white), float(flicker)


def trim_choice(ratios, target=TRIM_TARGET):
    """The code whose RC ratio lies nearest the target; the lower code on a tie."""
    if len(ratios) != len(CODES) or not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise CharacteriseError("the trim search needs a positive RC for each of the 16 codes")
    distances = [abs(ratio - target) for ratio in ratios]
    return distances.index(min(distances))


def comparator_offset(vin, decisions, step):
    """Offset at the comparator's inputs from one rising and one falling sweep.

    vin, decisions: the differential input at each decision and its result (1 or 0), first the
    rising half, then the falling half. D = sign(vin + vos), so each half flips at vin = -vos.
    """
    vin, decisions = np.asarray(vin, dtype=float), np.asarray(decisions)
    turn = int(np.argmax(vin))
    thresholds = []
    for half, rising in ((slice(0, turn + 1), True), (slice(turn, len(vin)), False)):
        level, result = vin[half], decisions[half]
        flips = np.nonzero(result[1:] != result[:-1])[0]
        if len(flips) != 1:
            raise CharacteriseError(f"the {'rising' if rising else 'falling'} sweep flips {len(flips)} times")
        k = flips[0]
        if result[k + 1] != (1 if rising else 0):
            raise CharacteriseError("the comparator decides against the sign of its input")
        thresholds.append((level[k] + level[k + 1]) / 2)
    if abs(thresholds[0] - thresholds[1]) > 2.5 * step:
        raise CharacteriseError(f"the sweeps flip {1e3 * abs(thresholds[0] - thresholds[1]):.3g} mV apart")
    return -float(np.mean(thresholds))


# SHARED CIRCUIT LINES
def supplies(fast_range, code, second=True):
    # Without integrator 2, the bias cell's second output sinks its current from VDD.
    ibias2 = "ib2" if second else "vdd"
    return f"""
* SUPPLIES AND CONTROLS
.param fast_range={fast_range}
Vdd vdd 0 {{vdd}}
Vref vref_src 0 {{vref}}
Rref vref_src vref 5
Cref vref 0 1n
Vfast fast 0 {{fast_range*vdd}}
{trim_sources(code)}
Vreset reset 0 0
XBIAS vdd 0 vref ib1 {ibias2} vcm1 vcm2 bias
XDEC fast t0 t1 t2 t3 fastb t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vdd 0 bank_decoder
"""


BIAS_GUESS = """.nodeset v(ib1)=0.536 v(vcm1)=0.4 v(vcm2)=0.6
.nodeset v(xbias.ng)=0.380 v(xbias.pg)=0.586 v(xbias.casc)=0.509 v(xbias.ns)=0.064 v(xbias.n1)=0.163
.nodeset v(xbias.nc)=0.186 v(xbias.cd)=0.402 v(xbias.sense)=0.004 v(xbias.no1)=0.167 v(xbias.rmid)=0.2
"""


def zero_crossing(x, y, level, name):
    """Control lines that set `name` to where y (falling) crosses level, and found to 0 if it does not."""
    return f"""let n = length({y})
let k = mean({y} gt {level})*n - 1
if k >= 0 & k < n - 1
  let {name} = {x}[k] + ({y}[k] - {level})*({x}[k+1] - {x}[k])/({y}[k] - {y}[k+1])
else
  let found = 0
end
"""


def bracket(x, y, index):
    """Control lines that centre and size sweep `index` on the points of y (falling) that bracket
    +0.25 V to -0.25 V, and set found to 0 if they are not inside the sweep."""
    return f"""let n = length({y})
let kp = mean({y} gt 0.25)*n - 1
let km = mean({y} gt -0.25)*n
if kp >= 0 & km <= n - 1 & km > kp
  let centre = v(centre{index})[0] + v(width{index})[0]*({x}[kp] + {x}[km])/2
  let width = v(width{index})[0]*({x}[km] - {x}[kp])/2
  alter vcentre{index} dc = $&centre
  alter vwidth{index} dc = $&width
else
  let found = 0
end
"""


# RESISTORS, DACS AND AMPLIFIERS
def static_parameters(fast_range, code):
    """Resistors and DAC currents at the loop levels, and each integrator's DC transfer.

    Cells: integrator1, integrator2, comparator, dac_nrz, bank_decoder, bias.
    """
    setting = corner()
    crossings_text = "".join(zero_crossing("s", f"y{index}", level, f"{name}{index}") for index in (1, 2)
                             for level, name in ((0, "zero"), (0.25, "high"), (-0.25, "low")))
    body = f"""{supplies(fast_range, code)}
Vclk clk 0 {{vdd}}

* STATE AND SWEEP SOURCES
* state steps the input and the DAC bit together between their two levels. sweep drives both
* virtual grounds at once, each about its own centre and over its own width, since each one is
* held and neither integrator's transfer depends on the other's.
Vstate state 0 0
Vsweep sweep 0 0
Vcentre1 centre1 0 0
Vwidth1 width1 0 10m
Vcentre2 centre2 0 0
Vwidth2 width2 0 10m

* INPUT, 50 OHM SOURCE
Einp inp_src 0 vol='{INPUT_CM_V} + {INPUT_SWING_V}*(2*v(state) - 1)'
Einn inn_src 0 vol='{INPUT_CM_V} - {INPUT_SWING_V}*(2*v(state) - 1)'
Rinp inp_src inp_amp 50
Rinn inn_src inn_amp 50
Vinp_amp inp_amp inp 0
Vinn_amp inn_amp inn 0

* VIRTUAL GROUNDS THROUGH AMMETERS
Evg1p vg1p_src 0 vol='{VG1_V} + (v(centre1) + v(width1)*v(sweep))/2'
Evg1n vg1n_src 0 vol='{VG1_V} - (v(centre1) + v(width1)*v(sweep))/2'
Vvg1p vg1p_src vg1p 0
Vvg1n vg1n_src vg1n 0
Evg2p vg2p_src 0 vol='{VG2_V} + (v(centre2) + v(width2)*v(sweep))/2'
Evg2n vg2n_src 0 vol='{VG2_V} - (v(centre2) + v(width2)*v(sweep))/2'
Vvg2p vg2p_src vg2p 0
Vvg2n vg2n_src vg2n 0

* RESISTOR DAC
Ebit bit 0 vol='v(vdd)*v(state)'
Ebitb bitb 0 vol='v(vdd)*(1 - v(state))'
Vdac1p vg1p dac1p 0
Vdac1n vg1n dac1n 0
Vdac2p vg2p dac2p 0
Vdac2n vg2n dac2n 0
XDAC bit bitb vref dac1p dac1n dac2p dac2n vdd 0 dac_nrz

* INTEGRATORS
* Each output drives the next stage as in the modulator: integrator 1 into R2 at integrator 2's
* held virtual ground, integrator 2 into the comparator and the T network at integrator 1's.
XINT1 inp inn o2n o2p vg1p vg1n o1p o1n o1p o1n fast fastb t0 t1 t2 t3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b reset vcm1 ib1 vdd 0 integrator1
XINT2 o1p o1n vg2p vg2n o2p o2n o2p o2n fast fastb t0 t1 t2 t3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b reset vcm2 ib2 vdd 0 integrator2
XCMP o2p o2n clk reset q qb vdd 0 comparator

* Newton fails from these guesses at every corner, so it is skipped for gmin stepping.
.option rshunt=1e12 noopiter
.nodeset v(o1p)={CM1_V} v(o1n)={CM1_V} v(o2p)={CM2_V} v(o2n)={CM2_V}
{BIAS_GUESS}
.control
set wr_singlescale
set wr_vecnames

* INPUT RESISTORS AND DAC STATES
* The middle point only eases the solver from one state to the other.
dc vstate 0 1 0.5
let inp = i(vinp_amp)
let inn = i(vinn_amp)
let dac1p = -i(vdac1p)
let dac1n = -i(vdac1n)
let dac2p = -i(vdac2p)
let dac2n = -i(vdac2n)
wrdata states.txt inp inn dac1p dac1n dac2p dac2n

* TRANSFERS
* Three sweeps, each narrowed on the last. The first runs over +-10 mV and brackets the drive that
* takes each output from +0.25 V to -0.25 V, the second runs over that bracket and finds the zero
* and the slope, and the last runs over four times the drive that the slope would take to 1 V.
* Nothing is written if a sweep misses, so a run without the file has failed.
dc vsweep -1 1 0.05
let found = 1
let s = v(sweep)
let y1 = v(o1p) - v(o1n)
let y2 = v(o2p) - v(o2n)
{bracket('s', 'y1', 1)}{bracket('s', 'y2', 2)}
if found
  dc vsweep -1 1 0.05
  let found = 1
  let s = v(sweep)
  let y1 = v(o1p) - v(o1n)
  let y2 = v(o2p) - v(o2n)
{crossings_text}
end
if found
  let centre = v(centre1)[0] + v(width1)[0]*zero1
  let width = 4*v(width1)[0]*(low1 - high1)
  alter vcentre1 dc = $&centre
  alter vwidth1 dc = $&width
  let centre = v(centre2)[0] + v(width2)[0]*zero2
  let width = 4*v(width2)[0]*(low2 - high2)
  alter vcentre2 dc = $&centre
  alter vwidth2 dc = $&width
  dc vsweep -1 1 0.0125
  let vg1 = v(vg1p) - v(vg1n)
  let y1 = v(o1p) - v(o1n)
  let vg2 = v(vg2p) - v(vg2n)
  let y2 = v(o2p) - v(o2n)
  let cell1 = (i(vdac1p) - i(vvg1p)) - (i(vdac1n) - i(vvg1n))
  let cell2 = (i(vdac2p) - i(vvg2p)) - (i(vdac2n) - i(vvg2n))
  wrdata transfer.txt vg1 y1 vg2 y2 cell1 cell2
end
.endc
.end
"""
    folder = run_deck(f"static_{fast_range}_{code}", "godelta characterisation, resistors, DACs and amplifiers",
                      body)
    vref = setting["vref"]

    data = results(folder, "states.txt", ("inp", "inn", "dac1p", "dac1n", "dac2p", "dac2n"), min_rows=3)
    ends = [0, -1]                                     # D = -1, then +1
    input_current = (data["inp"] - data["inn"])[ends]
    dac1 = (data["dac1p"] - data["dac1n"])[ends]
    dac2 = (data["dac2p"] - data["dac2n"])[ends]
    figures = {
        "r_in": 4 * INPUT_SWING_V / (input_current[1] - input_current[0]),
        "r_dac1": 2 * vref / (dac1[0] - dac1[1]),
        "i_dac1_offset": float(np.mean(dac1)),
        "r_dac2": 2 * vref / (dac2[1] - dac2[0]),
        "i_dac2_offset": float(np.mean(dac2)),
    }

    # The T network takes OTA 2's outputs crossed, so integrator 1 sees -y2.
    data = results(folder, "transfer.txt", ("vg1", "y1", "vg2", "y2", "cell1", "cell2"), min_rows=20)
    for index in (1, 2):
        amplifier_figures = amplifier(data[f"vg{index}"], data[f"y{index}"])
        for name, value in zip(("a0", "vos", "half_gain", "swing"), amplifier_figures):
            figures[f"{name}_{index}"] = value
    figures["r2"] = chord_resistance(data["y1"], data["cell2"], -Y1_SWING_V, Y1_SWING_V)
    figures["r_t"] = chord_resistance(-data["y2"], data["cell1"], -Y2_SWING_V, Y2_SWING_V)
    for index in (1, 2):
        offset, resistor = figures[f"i_dac{index}_offset"], figures[f"r_dac{index}"]
        if abs(offset) > 0.1 * vref / resistor:
            raise CharacteriseError(f"i_dac{index}_offset = {offset:.4g} A, over a tenth of the DAC current")
    return checked(figures)


# CAPACITOR BANKS
def bank_deck(fast_range, code, second=True):
    """The integrators with their virtual grounds driven, fb and out held at their levels."""
    first = f"""{supplies(fast_range, code, second)}
* INTEGRATOR 1
* The virtual grounds carry the AC drive, 1 V differential. fb and out are held apart, so the
* current into fb is the bank's alone, and the OTA's input capacitance loads only the source.
Vvg1p vg1p 0 dc {VG1_V} ac 0.5
Vvg1n vg1n 0 dc {VG1_V} ac 0.5 180
Vfb1p fb1p 0 {CM1_V}
Vfb1n fb1n 0 {CM1_V}
Vo1p o1p 0 {CM1_V}
Vo1n o1n 0 {CM1_V}
Vres res 0 {RESONATOR_CM_V}
Vind ind 0 0
Einp inp_src 0 vol='{INPUT_CM_V} + v(ind)/2'
Einn inn_src 0 vol='{INPUT_CM_V} - v(ind)/2'
Rinp inp_src inp_amp 50
Rinn inn_src inn_amp 50
Vinp_amp inp_amp inp 0
Vinn_amp inn_amp inn 0
XINT1 inp inn res res vg1p vg1n o1p o1n fb1p fb1n fast fastb t0 t1 t2 t3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b reset vcm1 ib1 vdd 0 integrator1
"""
    options = f"""
.option itl1=500 rshunt=1e12
{BIAS_GUESS}"""
    if not second:
        return first + options
    return first + f"""
* INTEGRATOR 2
Vvg2p vg2p 0 dc {VG2_V} ac 0.5
Vvg2n vg2n 0 dc {VG2_V} ac 0.5 180
Vfb2p fb2p 0 {CM2_V}
Vfb2n fb2n 0 {CM2_V}
Vo2p o2p 0 {CM2_V}
Vo2n o2n 0 {CM2_V}
Vin2 in2 0 {CM1_V}
XINT2 in2 in2 vg2p vg2n o2p o2n fb2p fb2n fast fastb t0 t1 t2 t3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b reset vcm2 ib2 vdd 0 integrator2
""" + options


def banks(fast_range, code):
    """C1 and C2 per side, through their switches, at BANK_FREQUENCY_HZ.

    Cells: integrator1, integrator2, bank_decoder, bias.
    """
    body = bank_deck(fast_range, code) + """
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1k 100k
let bank1 = i(vfb1p) - i(vfb1n)
let bank2 = i(vfb2p) - i(vfb2n)
wrdata banks.txt bank1 bank2
.endc
.end
"""
    folder = run_deck(f"banks_{fast_range}_{code}", "godelta characterisation, capacitor banks", body)
    data = ac_results(folder, "banks.txt", ("bank1", "bank2"))
    c1 = bank_value(data["frequency"], data["bank1"])
    c2 = bank_value(data["frequency"], data["bank2"])
    for name, value, nominal in (("c1", c1, NOMINAL_C1_F[fast_range]), ("c2", c2, NOMINAL_C2_F[fast_range])):
        if not 0.6 * nominal <= value <= 1.6 * nominal:
            raise CharacteriseError(f"{name} = {value:.4g} F, far from the nominal {nominal:.4g} F")
    return {"c1": c1, "c2": c2}


# OTA LOOP GAIN
def control_blocks(text, where):
    """The .control section of a deck, as (heading, lines) blocks split at its comment headings."""
    match = re.search(r"^\.control\n(.*?)^\.endc", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise CharacteriseError(f"{where}: no .control section")
    blocks, heading = [], ""
    lines = []
    for line in match.group(1).splitlines():
        if re.match(r"^\* [A-Z0-9 ,'-]+$", line):
            blocks.append((heading, lines))
            heading, lines = line[2:], []
        else:
            lines.append(line)
    blocks.append((heading, lines))
    return blocks


def loop_probe_control(bench, with_op):
    """ota1_loop's or ota2_loop's operating-point record and its differential injections.

    The AC sweeps run over LOOP_SWEEP. Without with_op, the bench's own op line is left out and its
    record is written from the operating point that the caller has just run.
    """
    where = f"benches/{bench}.sp"
    keep = {"": None, "DIFFERENTIAL, VOLTAGE INJECTION": None, "DIFFERENTIAL, CURRENT INJECTION": None}
    for heading, lines in control_blocks(bench_text(f"{bench}.sp"), where):
        if heading in keep:
            keep[heading] = lines
    missing = [heading or "operating point" for heading, lines in keep.items() if lines is None]
    if missing:
        raise CharacteriseError(f"{where}: no block {', '.join(missing)}")
    if not with_op:
        if "op" not in keep[""]:
            raise CharacteriseError(f"{where}: no op line")
        keep[""] = [line for line in keep[""] if line not in ("op", "set wr_singlescale", "set wr_vecnames")]
    operating_point = "\n".join(keep[""])
    injections = "\n".join(line for heading in list(keep)[1:] for line in keep[heading])
    injections, count = re.subn(r"^ac dec 40 10 1g$", LOOP_SWEEP, injections, flags=re.MULTILINE)
    if count != 2:
        raise CharacteriseError(f"{where}: {count} differential AC sweeps found, 2 expected")

    # The current injection is switched off again, as the bench's next block does.
    side = re.search(r"@iinject(\d)p", injections)
    if not side:
        raise CharacteriseError(f"{where}: no current injection source")
    number = side.group(1)
    injections += (f"\nalter @iinject{number}p[acmag]=0\nalter @iinject{number}n[acmag]=0\n"
                   f"alter @iinject{number}n[acphase]=0\n")
    return operating_point + "\n", injections


def loop_filter(fast_range, code):
    where = "benches/loop_filter_ac.inc"
    text = set_param(bench_text("loop_filter_ac.inc"), "fast_range", fast_range, where)
    return set_trim(text, code, where)


def loop_gain_deck(fast_range, code):
    """loop_filter_ac at this range and code, with ota1_loop's and ota2_loop's differential runs."""
    first_op, first = loop_probe_control("ota1_loop", with_op=True)
    second_op, second = loop_probe_control("ota2_loop", with_op=False)
    # Newton fails from the bench's guesses at every corner, so it is skipped for gmin stepping.
    return (loop_filter(fast_range, code) + "\n.option noopiter\n.control\n" + first_op + second_op +
            first + second + ".endc\n.end\n")


def ota_crossings(fast_range, code):
    """Each OTA's unity loop-gain frequency in its integrator, as ota1_loop and ota2_loop take it.

    Cells: integrator1, integrator2, comparator, dac_nrz, dac_eld, bank_decoder, bias.
    """
    figures = {}
    folder = run_deck(f"loop_gain_{fast_range}_{code}", "godelta characterisation, OTA loop gain",
                      loop_gain_deck(fast_range, code))
    sides = ["outp", "outn", "fbp", "fbn"]
    for index in (1, 2):
        try:
            loopgain.check_operating_point(os.path.join(folder, f"ota{index}_op.txt"))
        except loopgain.LoopGainError as error:
            raise CharacteriseError(f"OTA {index}: {error}") from error
        volts = ac_results(folder, f"ota{index}_dv.txt", sides)
        amps = ac_results(folder, f"ota{index}_di.txt", ["probep", "proben"])
        if not np.allclose(amps["frequency"], volts["frequency"]):
            raise CharacteriseError(f"OTA {index}: the AC runs have different frequencies")
        gain = loopgain.loop_gain(volts["outp"] - volts["outn"], volts["fbp"] - volts["fbn"],
                                  (amps["probep"] - amps["proben"]) / 2, 0.5)
        try:
            _, unity = loopgain.phase_margin(volts["frequency"], gain)
        except loopgain.LoopGainError as error:
            raise CharacteriseError(f"OTA {index}: {error}") from error
        figures[f"fc_{index}"] = unity
    return checked(figures)


# COMPARATOR
def comparator(fast_range):
    """Offset at the comparator's inputs, from slow sweeps up and down across zero.

    Cells: comparator, ctrl.
    """
    ramp, count = COMPARATOR_RAMP_V, COMPARATOR_DECISIONS
    step = 2 * ramp / count
    body = f"""
.param period={1 / CLOCK_HZ[fast_range]:.6e}
Vdd vdd 0 {{vdd}}

* CLOCK AND RESET THROUGH 50 OHM
Vclk clk_src 0 pulse(0 {{vdd}} {{period/2}} 0.2n 0.2n {{period/2-0.2n}} {{period}})
Rclk clk_src clk 50
Cpad clk 0 0.22p
Vrst rst_src 0 pwl(0 0 {{0.2*period}} 0 {{0.2*period+0.2n}} {{vdd}})
Rrst rst_src rst_n 50

* INPUT THROUGH OTA 2'S OUTPUT IMPEDANCE
* The differential input rises from -{1e3 * ramp:g} mV to +{1e3 * ramp:g} mV over {count} decisions
* from the first falling edge after reset, and falls back over as many. The falling half is
* shifted by half a step, so that the two halves sample the input between each other's levels.
Vramp ramp 0 pwl(0 {-ramp} {{2*period}} {-ramp} {{{2 + count}*period}} {ramp}
+ {{{2 + count}*period+1n}} {ramp - step / 2} {{{2 + 2 * count}*period}} {-ramp - step / 2})
Einp srcp 0 vol='{CM2_V} + v(ramp)/2'
Einn srcn 0 vol='{CM2_V} - v(ramp)/2'
Xrsrcp srcp inp 0 rppd w=1u l=7.5u b=0
Xrsrcn srcn inn 0 rppd w=1u l=7.5u b=0
Xcsrcp inp 0 cap_cmim w=18.2u l=18.2u
Xcsrcn inn 0 cap_cmim w=18.2u l=18.2u

* COMPARATOR AND ITS LOAD
XCMP inp inn clk reset decision decisionb vdd 0 comparator
XCTRL clk rst_n decision bit bitb dout reset vdd 0 ctrl

* SOLVER, AS IN THE LOOP DECKS
.option sparse method=trap reltol=1e-3 trtol=7 rshunt=1e12 abstol=1e-10
.csparam period={{period}}

.control
save v(clk) v(reset) v(decision) v(inp) v(inn) v(vdd)
let stop = {2 * count + 2.5}*period
let cap = period/16
tran 0.1n $&stop 0 $&cap
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(clk) v(reset) v(decision) v(inp) v(inn) v(vdd)
.endc
.end
"""
    folder = run_deck(f"comparator_{fast_range}", "godelta characterisation, comparator offset", body)
    data = results(folder, "comparator.txt", ("v(clk)", "v(reset)", "v(decision)", "v(inp)", "v(inn)", "v(vdd)"),
                   min_rows=10)
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    period = 1 / CLOCK_HZ[fast_range]
    releases = crossings(time, data["v(reset)"], vdd / 2, falling=True)
    if len(releases) == 0:
        raise CharacteriseError("comparator: reset never released")
    edges = crossings(time, data["v(clk)"], vdd / 2, falling=True)
    edges = edges[(edges > releases[-1]) & (edges + period / 4 < time[-1])]
    if len(edges) != 2 * count + 1:
        raise CharacteriseError(f"comparator: {len(edges)} decisions, {2 * count + 1} expected")
    vin = sample(time, data["v(inp)"] - data["v(inn)"], edges)
    level = sample(time, data["v(decision)"], edges + period / 4)
    if np.any(np.abs(level - vdd / 2) < 0.4 * vdd):
        raise CharacteriseError("comparator: a decision is not at a logic level a quarter period on")
    offset = comparator_offset(vin, (level > vdd / 2).astype(int), step)
    return checked({"vos_cmp": offset})


# DIRECT PATH
def direct_path_deck(fast_range, code):
    where = "benches/direct_path.sp"
    title, body = split_title(bench_text("direct_path.sp"))
    return title, set_param(set_param(body, "fast_range", fast_range, where), "trim_code", code, where)


def direct_path_step(fast_range, code):
    """k0_step and the register delay from the direct_path bench at this range and code.

    Cells: integrator2, comparator, ctrl, dac_nrz, dac_eld, bank_decoder, bias.
    """
    folder = run_deck(f"direct_path_{fast_range}_{code}", *direct_path_deck(fast_range, code))
    try:
        figures = direct_path.measure(os.path.join(folder, "direct_path.txt"))
    except BitstreamError as error:
        raise CharacteriseError(f"direct path: {error}") from error
    return checked({"k0_step": STEP_NOMINAL * figures["step_ratio"], "t_reg": figures["t_reg_ns"] * 1e-9})


# INPUT NOISE
def noise_deck(code):
    """benches/input_noise.sp at a trim code, on the run's cells, without its printed figures."""
    where = "benches/input_noise.sp"
    title, body = split_title(set_trim(bench_text("input_noise.sp"), code, where))
    body, count = re.subn(r"^\.include \$ROOT/circuits/(bias|bank_decoder)\.spice\n", "", body, flags=re.MULTILINE)
    if count != 2:
        raise CharacteriseError(f"{where}: {count} cell includes found, 2 expected")
    # The bench's own figures would be read as this run's.
    body = re.sub(r'^echo "\w+ = .*\n', "", body, flags=re.MULTILINE)
    return title, body


def input_noise(fast_range, code):
    """White and flicker terms of the input-referred noise of the input_noise network.

    Cells: integrator1, bank_decoder, bias.
    """
    folder = run_deck(f"input_noise_{code}", *noise_deck(code))
    name = "fast" if fast_range else "slow"
    spectrum = results(folder, f"input_noise_{name}.txt", (), min_rows=10)
    frequency, density = list(spectrum.values())[:2]
    white, flicker = noise_fit(frequency, density, *NOISE_BANDS[fast_range])
    return checked({"noise_white": white, "noise_flicker": flicker})


# TRIM SEARCH
def trim_ratios():
    """R_in and each code's R_in C1 over nominal, slow range, at 27 C and the corner's process.

    Cells: integrator1, bank_decoder, bias.
    """
    setting = corner()
    lines = [".temp 27", bank_deck(0, DEFAULT_CODE, second=False), ".control", "set wr_singlescale",
             "set wr_vecnames"]
    lines.append(f"dc vind {-2 * INPUT_SWING_V} {2 * INPUT_SWING_V} {4 * INPUT_SWING_V}")
    lines.append("let input = i(vinp_amp) - i(vinn_amp)")
    lines.append("wrdata trim_input.txt input")
    for code in CODES:
        lines.append(f"* CODE {code}")
        for bit, level in enumerate(trim_bits(code)):
            lines.append(f"alter vt{bit} dc = {level * setting['vdd']}")
        lines.append("ac dec 10 1k 100k")
        lines.append("let bank1 = i(vfb1p) - i(vfb1n)")
        lines.append(f"wrdata trim_{code:02d}.txt bank1")
    lines.append(".endc\n.end\n")
    folder = run_deck("trim_search", "godelta characterisation, trim search at 27 C", "\n".join(lines))

    data = results(folder, "trim_input.txt", ("input",), min_rows=2)
    r_in = chord_resistance(list(data.values())[0], data["input"], -2 * INPUT_SWING_V, 2 * INPUT_SWING_V)
    ratios = []
    for code in CODES:
        bank = ac_results(folder, f"trim_{code:02d}.txt", ("bank1",))
        ratios.append(r_in * bank_value(bank["frequency"], bank["bank1"]) / NOMINAL_RC1_S)
    checked({"trim_r_in": r_in})
    return r_in, ratios


def trim_search():
    """The code whose R_in C1 lies nearest TRIM_TARGET of nominal, slow range, at 27 C."""
    return trim_choice(trim_ratios()[1])


# ALL PARAMETERS
def characterise(fast_range, code=DEFAULT_CODE, dc_only=False, reuse=None):
    """Every model parameter for one range and trim code at this corner.

    dc_only leaves out the noise. reuse takes the resistors, the amplifiers' DC figures and the
    comparator's offset from another range's result at the same corner, since RANGE switches
    only capacitors and the clock.
    """
    if fast_range not in (0, 1):
        raise CharacteriseError(f"fast_range {fast_range} is not 0 or 1")
    trim_bits(code)
    figures = {"fast_range": fast_range, "code": code, "vref": corner()["vref"]}
    if reuse is None:
        figures.update(static_parameters(fast_range, code))
        figures.update(comparator(fast_range))
    else:
        figures.update({name: reuse[name] for name in RANGE_FREE})
    figures.update(banks(fast_range, code))
    figures.update(ota_crossings(fast_range, code))
    figures.update(direct_path_step(fast_range, code))
    figures["ugf_1"] = 1 / (2 * math.pi * figures["r_in"] * figures["c1"])
    figures["ugf_2"] = 1 / (2 * math.pi * figures["r2"] * figures["c2"])
    if not dc_only:
        figures.update(input_noise(fast_range, code))
    return {name: float(value) if isinstance(value, float) else value for name, value in figures.items()}


def write_parameters(path, figures):
    with open(path, "w") as handle:
        for name, value in figures.items():
            handle.write(f"{name} {value:.9g}\n" if isinstance(value, float) else f"{name} {value}\n")


def read_parameters(path):
    """The name value lines of a parameter file, as floats."""
    figures = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                words = line.split()
                if not words:
                    continue
                if len(words) != 2:
                    raise CharacteriseError(f"{path}:{number}: not a name and a value")
                try:
                    value = float(words[1])
                except ValueError as error:
                    raise CharacteriseError(f"{path}:{number}: {words[1]} is not a number") from error
                if not math.isfinite(value) or words[0] in figures:
                    raise CharacteriseError(f"{path}:{number}: {words[0]} is not finite or repeated")
                figures[words[0]] = value
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from error
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="Characterise godelta's blocks at the corner set by signoff.")
    parser.add_argument("--range", choices=("slow", "fast"), required=True)
    parser.add_argument("--code", type=int, default=DEFAULT_CODE)
    parser.add_argument("--dc-only", action="store_true", help="leave out the noise")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv[1:])
    try:
        figures = characterise(1 if arguments.range == "fast" else 0, arguments.code, arguments.dc_only)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    write_parameters(arguments.output, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
