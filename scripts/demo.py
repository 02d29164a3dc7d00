"""Reads the bitstream of one loop_fast run and says whether the modulator converted its input."""
import glob
import os
import sys

import bitstream

LIMIT_PCT = 1.0


def main(argv):
    if len(argv) != 2:
        print("usage: demo.py RUN_FOLDER", file=sys.stderr)
        return 2
    records = glob.glob(os.path.join(argv[1], "**", "loop.txt"), recursive=True)
    if len(records) != 1:
        print(f"demo: {len(records)} loop.txt files under {argv[1]}, one expected", file=sys.stderr)
        return 1
    try:
        figures = bitstream.measure(records[0])
    except bitstream.BitstreamError as error:
        print(f"demo: {error}", file=sys.stderr)
        return 1
    print(f"bitstream mean     {figures['mean']:+.4f} of full scale")
    print(f"mean error         {figures['mean_error_pct']:.3f} % FS (at most {LIMIT_PCT} % FS)")
    print(f"supply current     {figures['supply_ma']:.3f} mA")
    if "eld_step_ratio" in figures:
        print(f"direct-path step   {figures['eld_step_ratio']:.3f} of nominal")
    if figures["mean_error_pct"] > LIMIT_PCT:
        print("demo: the modulator did not convert its input", file=sys.stderr)
        return 1
    print("demo: the modulator converts")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
