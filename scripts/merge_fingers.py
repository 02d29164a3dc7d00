#!/usr/bin/env python3

import argparse
import math
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)
MIM_MODEL = re.compile(r"cap_cmim$", re.I)
JUNCTION = {"ad": "p", "as": "p", "pd": "u", "ps": "u"}
OPPOSITE = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
REQUIRED = ("w", "l", *JUNCTION)
PASSED_ELEMENTS = {"c", "r"}
PASSED_COMMANDS = (".subckt", ".ends", ".end")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(Exception):
    pass


# NUMBERS

def read_number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the number '{text}'")
    return float(match.group(1)) * SCALES[(match.group(2) or "").lower()]


# NETLIST

def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + raw[1:].strip()
        else:
            lines.append([number, raw])
    return lines


def read_params(words, where):
    params = {}
    for word in words:
        key, _, text = word.partition("=")
        if not key or not text or "=" in text:
            raise NetlistError(f"{where}: expected name=value, found '{word}'")
        params[key.lower()] = (key, text, read_number(text, where))
    return params


def read_device(fields, where):
    """Kind, nets, model and parameters of a MOS or MIM line, or None for a line that passes
    unchanged."""
    kind = fields[0][0].lower()
    if kind in PASSED_ELEMENTS:
        if len(fields) < 4 or "=" in fields[3]:
            raise NetlistError(f"{where}: cannot read the device line '{' '.join(fields)}'")
        read_number(fields[3], where)
        return None
    if kind != "x":
        raise NetlistError(f"{where}: unknown element '{fields[0]}'")

    split = next((place for place, field in enumerate(fields) if "=" in field), len(fields))
    positional, words = fields[:split], fields[split:]
    if len(positional) < 3:
        raise NetlistError(f"{where}: cannot read the device line '{' '.join(fields)}'")
    if MIM_MODEL.match(positional[-1]):
        if len(positional) != 4:
            raise NetlistError(
                f"{where}: {fields[0]} is a MIM capacitor with {len(positional) - 2} nets, not 2")
        params = read_params(words, where)
        for name in ("l", "w"):
            if name not in params:
                raise NetlistError(f"{where}: {fields[0]} has no {name}")
        return "mim", positional[1:3], positional[3], params
    if not MOS_MODEL.match(positional[-1]):
        return None
    if len(positional) != 6:
        raise NetlistError(f"{where}: {fields[0]} is a MOS with {len(positional) - 2} nets, not 4")

    params = read_params(words, where)
    for name in REQUIRED:
        if name not in params:
            raise NetlistError(f"{where}: {fields[0]} has no {name}")
    return "mos", positional[1:5], positional[5], params


def merge(text, source):
    lines = logical_lines(text, source)
    devices = {}
    groups = {}
    scope = 0
    for index, (number, line) in enumerate(lines):
        where = f"{source}:{number}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("."):
            if fields[0].lower() not in PASSED_COMMANDS:
                raise NetlistError(f"{where}: unknown command '{fields[0]}'")
            scope += 1
            continue
        device = read_device(fields, where)
        if device is None:
            continue

        kind, nets, model, params = device
        if kind == "mim":
            # Units of one plate pair and one size merge; the top plate stays the first net.
            others = tuple(sorted((name, value) for name, (_, _, value) in params.items()
                                  if name != "m"))
            key = (scope, kind, model.lower(), tuple(nets), others)
        else:
            drain, gate, source_net, bulk = nets
            others = tuple(sorted((name, value) for name, (_, _, value) in params.items()
                                  if name not in JUNCTION and name != "m"))

            # The kit's card replaces all four junctions by its own estimate when as is zero, so
            # a finger without source area only merges with others like it.
            no_source_area = params["as"][2] <= 1e-50
            key = (scope, kind, model.lower(), gate, bulk, frozenset((drain, source_net)), others,
                   no_source_area)
        devices[index] = (kind, fields[0], nets, model, params)
        groups.setdefault(key, []).append(index)

    merged = {}
    dropped = set()
    for members in groups.values():
        if len(members) > 1:
            kind = devices[members[0]][0]
            merged[members[0]] = (merged_line if kind == "mos" else merged_mim)(devices, members)
            dropped.update(members[1:])

    output = []
    for index, (_, line) in enumerate(lines):
        if index in merged:
            output.append(merged[index])
        elif index not in dropped:
            output.append(line)
    counts = {}
    for kind in ("mos", "mim"):
        every = [index for index, device in devices.items() if device[0] == kind]
        counts[kind] = (len(every), len([index for index in every if index not in dropped]))
    return output, counts


def copies(params):
    """How many devices an instance stands for: its m, or one."""
    return params["m"][2] if "m" in params else 1.0


def merged_mim(devices, members):
    """One MIM capacitor with the summed area and the summed perimeter of its units.

    The kit's cap_cmim is Ca l w + Cp 2 (l + w) behind 55 mOhm, and its mismatch sigma divides by
    sqrt(l w), so n units of l by w become one plate of n l w in area and 2 n (l + w) in
    perimeter: the same capacitance at every corner, and the mismatch of the units' sum. Its sides
    are the roots of x^2 - n (l + w) x + n l w = 0. The merged plate keeps one unit's 55 mOhm
    where the units in parallel had 55/n; for integrator 1's largest group (78 units, 13.9 pF)
    that moves the series pole from 16 THz to 0.2 THz.
    """
    _, name, nets, model, params = devices[members[0]]
    count = sum(copies(devices[index][4]) for index in members)
    length, width = params["l"][2], params["w"][2]
    total = count * (length + width)
    root = math.sqrt(max(total * total - 4 * count * length * width, 0.0))
    long_side, short_side = (total + root) / 2, (total - root) / 2
    words = []
    for key, (written, text, _) in params.items():
        if key == "l":
            words.append(f"{written}={long_side / 1e-6:.10g}u")
        elif key == "w":
            words.append(f"{written}={short_side / 1e-6:.10g}u")
        elif key != "m":
            words.append(f"{written}={text}")
    return " ".join([name] + nets + [model] + words)


def merged_line(devices, members):
    _, name, nets, model, params = devices[members[0]]
    drain = nets[0]
    totals = dict.fromkeys(JUNCTION, 0.0)
    count = 0

    # Sum each junction by net, so that a finger drawn with source and drain exchanged adds its
    # source area to the drain of the merged device.
    for index in members:
        _, _, finger_nets, _, finger = devices[index]
        swapped = finger_nets[0] != drain
        for junction in JUNCTION:
            side = OPPOSITE[junction] if swapped else junction
            totals[side] += copies(finger) * finger[junction][2]
        count += copies(finger)

    words = []
    for key, (written, text, _) in params.items():
        if key in JUNCTION:
            unit = JUNCTION[key]
            words.append(f"{written}={totals[key] / count / SCALES[unit]:.10g}{unit}")
        elif key != "m":
            words.append(f"{written}={text}")
    if "ng" not in params:
        words.append("ng=1")
    words.append(f"m={count:g}")
    return " ".join([name] + nets + [model] + words)


def main():
    parser = argparse.ArgumentParser(
        description="Merge the parallel MOS fingers and MIM units of an extracted netlist.")
    parser.add_argument("netlist", help="extracted SPICE netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    try:
        netlist = Path(args.netlist)
        lines, counts = merge(netlist.read_text(), str(netlist))
    except (NetlistError, OSError) as error:
        sys.exit(f"merge_fingers: {error}")

    header = f"* Generated by scripts/merge_fingers.py from {args.netlist}. Do not edit."
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join([header] + lines) + "\n")
    (mos_before, mos_after), (mim_before, mim_after) = counts["mos"], counts["mim"]
    print(f"merge_fingers: {mos_before} MOS instances merged into {mos_after} and "
          f"{mim_before} MIM units into {mim_after} in {output}")


if __name__ == "__main__":
    main()
