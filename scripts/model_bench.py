"""The model bench: characterises the blocks at this corner, picks the trim code and prints SNDR."""
import math
import os
import sys
from pathlib import Path

import characterise
import model
import spectrum

RECORD_CLOCKS = 2 ** 18
SETTLE_CLOCKS = 1024
TONE_HZ = 20e3
AMPLITUDE_DBFS = -3.0
SEEDS = (1, 2, 3, 4)
RANGES = {"slow": (0, 3.072e6, 24e3), "fast": (1, 12.288e6, 96e3)}


def records(params, band, folder, name):
    """Eight records, four seeds on each of the two prime bins nearest the tone."""
    fs = params["fs"]
    amplitude = params["vref"] * 10 ** (AMPLITUDE_DBFS / 20)
    results = []
    for tone_bin in spectrum.prime_bins(TONE_HZ, fs, RECORD_CLOCKS, 2):
        for seed in SEEDS:
            noise = spectrum.noise_sequence(params["noise_white"], params["noise_flicker"], fs,
                                            SETTLE_CLOCKS + RECORD_CLOCKS, seed * 100003 + tone_bin)
            paths = model.run(params, folder, f"{name}_{tone_bin}_{seed}", RECORD_CLOCKS,
                              settle=SETTLE_CLOCKS, tone_amp=amplitude,
                              tone_hz=tone_bin * fs / RECORD_CLOCKS, noise=noise)
            bits = spectrum.read_bits(paths["bits"], RECORD_CLOCKS)
            results.append(spectrum.measure(bits, fs, band, tone_bin))
            os.remove(paths["bits"])
    return results


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
    code = characterise.trim_search()
    print(f"model: trim code {code} from the search at 27 C")
    figures = {"trim_code": code}

    ugf = {}
    shared = None
    for name, (fast_range, fs, band) in RANGES.items():
        params = characterise.characterise(fast_range, code, reuse=shared)
        shared = params
        params["fs"] = fs
        measured = params["k0_step"] / model.CC_OVER_C2
        params, bias = model.calibrate_direct_path(params, measured, folder)
        print(f"model: {name} range, direct path read {measured:.4f} of nominal on the transistors, "
              f"the model's regression reads {bias:.4f} low, so its Cc/C2 is {params['k0_step']:.5f}")
        ugf[name] = (params["ugf_1"], params["ugf_2"])

        results = records(params, band, folder, name)
        low, high = spectrum.spread(results)
        figures[f"sndr_{name}_db"] = spectrum.averaged_sndr(results)
        figures[f"sndr_{name}_low_db"] = low
        figures[f"sndr_{name}_high_db"] = high
        figures[f"step_ratio_{name}"] = measured
        figures[f"noise_{name}_uv"] = 1e6 * math.sqrt(
            params["noise_white"] * (band - 20) + params["noise_flicker"] * math.log(band / 20))

    # A dead range switch leaves an integrator's unity-gain frequency where it was.
    for index in (0, 1):
        figures[f"range_ratio_{index + 1}"] = ugf["fast"][index] / ugf["slow"][index]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (characterise.CharacteriseError, model.ModelError, spectrum.SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
