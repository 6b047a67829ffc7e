#!/usr/bin/env python3
# Finger merge for extracted netlists
# Run as: python3 layout/merge_fingers.py build/extracted/BLOCK.spice [build/merged/BLOCK.spice]
import os
import re
import sys
from collections import OrderedDict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text.strip())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def show(value, unit):
    return f"{value / SCALE[unit]:.6g}{unit}"


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def merge(lines):
    """Merge MOS fingers that share nets, model and length; return the new lines and counts."""
    output, groups, before = [], OrderedDict(), 0
    for line in join_continuations(lines):
        fields = line.split()
        model = next((f for f in fields[1:6] if f in MOS_MODELS), None) if fields else None
        if not fields or not fields[0][0] in "xX" or model is None:
            output.append(line)
            continue
        before += 1
        index = fields.index(model)
        drain, gate, source, bulk = fields[1:index]
        params = OrderedDict(f.split("=", 1) for f in fields[index + 1:])
        sides = tuple(sorted((drain, source)))
        key = (model, sides, gate, bulk, params["l"])
        if key not in groups:
            groups[key] = {"name": fields[0], "nets": (drain, gate, source, bulk), "params": params,
                           "sums": {name: 0.0 for name in SUMMED}, "fingers": 0}
            output.append(key)
        group = groups[key]
        for name in SUMMED:
            if name in params:
                group["sums"][name] += number(params[name])
        group["fingers"] += int(number(params.get("ng", "1")))

    # write one device for each group in place of its first finger
    lines_out = []
    for item in output:
        if isinstance(item, str):
            lines_out.append(item)
            continue
        group = groups[item]
        params = OrderedDict(group["params"])
        for name in SUMMED:
            if name in params:
                unit = "p" if name in ("ad", "as") else "u"
                params[name] = show(group["sums"][name], unit)
        params["ng"] = str(group["fingers"])
        text = " ".join(f"{k}={v}" for k, v in params.items())
        lines_out.append(f"{group['name']} {' '.join(group['nets'])} {item[0]} {text}")
    return lines_out, before, len(groups)


def main():
    if len(sys.argv) not in (2, 3):
        print("usage: merge_fingers.py EXTRACTED.spice [MERGED.spice]", file=sys.stderr)
        return 2
    source = sys.argv[1]
    target = sys.argv[2] if len(sys.argv) == 3 else os.path.join("build", "merged", os.path.basename(source))
    with open(source) as handle:
        lines = handle.readlines()
    merged, before, after = merge(lines)
    if before == 0:
        print(f"merge_fingers: no MOS devices in {source}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {source}: {before} MOS fingers into {after} devices, wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
