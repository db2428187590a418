# ==============================================================================
# fold.py  extracted driver with parallel fingers folded into m
# ==============================================================================
"""fold.py MAGIC_NETLIST OUT: Magic extracts every finger of a transistor as a
device of its own, 2779 of them in the driver. Fingers with the same nets,
model, width and length are written as one instance with m, and the drain and
source areas and perimeters as their means, so every current and junction
charge is the sum of the fingers'. Wiring capacitors and the other elements
are copied unchanged."""

import collections
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from biaxo.measure import spice_number  # noqa: E402

SIZES = ("ad", "pd", "as", "ps")


def fold(lines):
    groups = collections.OrderedDict()
    kept = []
    for line in lines:
        words = line.split()
        if not (line.startswith("X") and len(words) > 5 and words[5].startswith("sg13_")):
            kept.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if "m" in values or "nf" in values:
            raise ValueError(f"already multiplied: {line.strip()}")
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (drain, gate, source, body, model, values["w"], values["l"])
        groups.setdefault(key, []).append(values)

    devices = []
    for index, ((drain, gate, source, body, model, w, l), fingers) in enumerate(groups.items()):
        means = {size: sum(spice_number(f[size]) for f in fingers) / len(fingers) for size in SIZES}
        devices.append(f"Xf{index} {drain} {gate} {source} {body} {model} w={w} l={l} "
                       + " ".join(f"{size}={means[size]:.6g}" for size in SIZES)
                       + f" pre_layout=0 m={len(fingers)}\n")
    end = next(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:end] + devices + kept[end:], sum(len(f) for f in groups.values()), len(groups)


def main():
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise SystemExit(f"{source} holds no subcircuit")
    folded, fingers, devices = fold(lines)
    folded.insert(1, f"* {fingers} extracted fingers folded into {devices} instances by layout/fold.py\n")
    with open(target, "w") as handle:
        handle.writelines(folded)


if __name__ == "__main__":
    main()
