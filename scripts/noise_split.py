import math
import os
import sys

from bitstream import BitstreamError, read_wrdata

BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 50

# The T network's arm at the virtual ground in series with the OTA 2 arm and half the bridge,
# over its common-mode resistance (both arms), as drawn.
T_PORT_OVER_CM = (380e3 + 1 / (1 / 20e3 + 1 / 0.94e3)) / 400e3

BANDS = {"slow": (20.0, 24e3), "fast": (20.0, 96e3)}


# The resistors' thermal noise is a hand count of 4kTR from the resistances that the deck measured
# at its operating point. Per side, the DAC resistor's and the T network's noise currents reach the
# input through R_in, and the two sides add. What is left of the total is OTA 1's, with the
# resistors' small flicker noise.
def resistor_density(r_in, r_dac, r_t_cm, kelvin):
    r_t_port = r_t_cm * T_PORT_OVER_CM
    per_side = 4 * BOLTZMANN * kelvin * (SOURCE_OHMS + r_in * (1 + r_in / r_dac + r_in / r_t_port))
    return 2 * per_side


def band_power(frequency, density, low, high):
    """Trapezoidal integral of the squared density, V^2, from low to high on a grid that spans them."""
    if frequency[0] > low or frequency[-1] < high:
        raise ValueError(f"the spectrum runs from {frequency[0]:g} to {frequency[-1]:g} Hz, inside {low:g} to {high:g} Hz")
    power = [d * d for d in density]

    def at(f):
        k = next(k for k in range(1, len(frequency)) if frequency[k] >= f)
        t = (f - frequency[k - 1]) / (frequency[k] - frequency[k - 1])
        return power[k - 1] + t * (power[k] - power[k - 1])

    points = [(low, at(low))] + [(f, p) for f, p in zip(frequency, power) if low < f < high] + [(high, at(high))]
    return sum((f1 - f0) * (p0 + p1) / 2 for (f0, p0), (f1, p1) in zip(points, points[1:]))


def main(folder):
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise ValueError("SIGNOFF_TEMP is not set")
    kelvin = float(temp) + 273.15

    op = read_wrdata(os.path.join(folder, "input_noise_op.txt"), min_rows=1)
    thermal = resistor_density(abs(op["r_in"][0]), abs(op["r_dac"][0]), abs(op["r_t_cm"][0]), kelvin)

    for name, (low, high) in BANDS.items():
        spectrum = read_wrdata(os.path.join(folder, f"input_noise_{name}.txt"))
        frequency, density = list(spectrum.values())[:2]
        total = band_power(frequency, density, low, high)
        resistors = thermal * (high - low)
        rest = total - resistors
        if rest <= 0:
            raise ValueError(f"{name} range: the resistors' hand count {resistors:.4g} V2 is not below the total {total:.4g} V2")
        print(f"input_noise_{name}_uv = {1e6 * math.sqrt(total):.5g}")
        print(f"resistor_noise_{name}_uv = {1e6 * math.sqrt(resistors):.5g}")
        print(f"ota1_noise_{name}_uv = {1e6 * math.sqrt(rest):.5g}")
        print(f"ota1_share_{name}_pct = {100 * rest / total:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (BitstreamError, KeyError, ValueError) as error:
        print(f"noise_split: {error}", file=sys.stderr)
        sys.exit(1)
